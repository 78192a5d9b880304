power by block over six conversions, on transistors
.include spice/swecyc_core.spice
.include benches/references.spice

* swecyc_adc with a supply port per block; keep it in step with the converter's top
.subckt swecyc_adc_supplies vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn
+ vdd_core vdd_switches vdd_comparator_up vdd_comparator_down vdd_clkgen vss

* vcmi is vrefp: the nfet input pair sits at 1.15 V
xcore amp_inp amp_inn outp outn cmfb cmfb vbcm xp xn csp csn outp outn hap han hbp hbn
+ vcm ibias p1 p1b p2 p2b vdd_core vss swecyc_core

xswitches vinp vinn outp outn amp_inp amp_inn xp xn csp csn outp outn hap han hbp hbn
+ vrefp vcm vrefn vrefp cmfb vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn load force force_up vdd_switches vss
+ swecyc_switches

* dn is high above -Vref/4: same cell, references exchanged
xcomparator_up outp outn vrefp vrefn strobe dp vdd_comparator_up vss swecyc_comparator
xcomparator_down outp outn vrefn vrefp strobe dn vdd_comparator_down vss swecyc_comparator

xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd_clkgen vss swecyc_clkgen

* wire loads between blocks
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_amp_inp amp_inp vss 10f
cwire_amp_inn amp_inn vss 10f
cwire_strobe strobe vss 15f
cwire_cmfb cmfb vss 15f
cwire_vbcm vbcm vss 10f
.ends swecyc_adc_supplies

.param period = 833.333n
.param half = {period / 2}
.param edge = 1n
.param lead = 50n
.param frame = {12 * period}

* twelve-cycle frames: load high in cycle 0, d(1..11) decided by the comparators
vclock clock_source 0 pulse(0 {vdd} lead edge edge 'half - edge' period)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
vload load_source 0 pwl(0 0 'lead + edge' 0 'lead + 2 * edge' {vdd}
+ 'lead + period + edge' {vdd} 'lead + period + 2 * edge' 0 frame 0 r=0)
xrload load_source load sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce force 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

* frame 0 warms up at zero; frames 1 to 6 take six of the convert levels, each
* changing in cycle 6 of the frame before, far from its load
.param change = {lead + 6 * period}
vinput input_source 0 pwl(0 0 change 0 'change + edge' -0.6125
+ 'change + frame' -0.6125 'change + frame + edge' 0.2625
+ 'change + 2 * frame' 0.2625 'change + 2 * frame + edge' -0.0875
+ 'change + 3 * frame' -0.0875 'change + 3 * frame + edge' 0.6125
+ 'change + 4 * frame' 0.6125 'change + 4 * frame + edge' -0.2625
+ 'change + 5 * frame' -0.2625 'change + 5 * frame + edge' 0.0875)
vinp inp_source 0 0.8
vinn inn_source 0 0.8
einp inp_drive inp_source input_source 0 0.5
einn inn_drive inn_source input_source 0 -0.5
xrinp inp_drive vinp sky130_fd_pr__res_generic_po w=0.5 l=10
xrinn inn_drive vinn sky130_fd_pr__res_generic_po w=0.5 l=10

* one zero-volt ammeter a block, all off the one supply
vcore vdd vdd_core 0
vswitches vdd vdd_switches 0
vcomparator_up vdd vdd_comparator_up 0
vcomparator_down vdd vdd_comparator_down 0
vclkgen vdd vdd_clkgen 0

xdut vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn
+ vdd_core vdd_switches vdd_comparator_up vdd_comparator_down vdd_clkgen 0 swecyc_adc_supplies

.control
set num_threads=1
save v(vdd) i(vvdd) i(vcore) i(vswitches) i(vcomparator_up) i(vcomparator_down) i(vclkgen)
+ i(vvrefp) i(vvcm) i(vvrefn)
tran 1n 70.1u 0 5n
let period = 833.333e-9
let lead = 50e-9
let vdd_level = v(vdd)[length(v(vdd)) - 1]

* frames 1 to 6, clock edges 12 to 84
let power_from = lead + 12 * period
let power_to = lead + 84 * period
let window_us = 1e6 * (power_to - power_from)
meas tran core_avg avg i(vcore) from=$&power_from to=$&power_to
meas tran switches_avg avg i(vswitches) from=$&power_from to=$&power_to
meas tran comparator_up_avg avg i(vcomparator_up) from=$&power_from to=$&power_to
meas tran comparator_down_avg avg i(vcomparator_down) from=$&power_from to=$&power_to
meas tran clkgen_avg avg i(vclkgen) from=$&power_from to=$&power_to
meas tran supply_avg avg i(vvdd) from=$&power_from to=$&power_to
meas tran vrefp_avg avg i(vvrefp) from=$&power_from to=$&power_to
meas tran vcm_avg avg i(vvcm) from=$&power_from to=$&power_to
meas tran vrefn_avg avg i(vvrefn) from=$&power_from to=$&power_to

* a source delivers what flows out of its positive end: minus its current
let core_mw = 1e3 * vdd_level * core_avg
let switches_mw = 1e3 * vdd_level * switches_avg
let comparators_mw = 1e3 * vdd_level * (comparator_up_avg + comparator_down_avg)
let clkgen_mw = 1e3 * vdd_level * clkgen_avg
let references_mw = -1e3 * (1.15 * vrefp_avg + 0.80 * vcm_avg + 0.45 * vrefn_avg)
let bias_mw = 1e3 * vdd_level * 10e-6
let total_mw = -1e3 * vdd_level * supply_avg + bias_mw + references_mw
echo "core_mw = $&core_mw"
echo "switches_mw = $&switches_mw"
echo "comparators_mw = $&comparators_mw"
echo "clkgen_mw = $&clkgen_mw"
echo "references_mw = $&references_mw"
echo "bias_mw = $&bias_mw"
echo "total_mw = $&total_mw"
echo "window_us = $&window_us"
.endc
.end
