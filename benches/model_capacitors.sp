capacitances of the converter's switched nodes, core and switches, each net held by a source
.include spice/swecyc_adc.spice

* every switch open, every net of the sampling network held at its level; a pair
* driven in antiphase reads the differential half-circuit capacitances. Cf is what
* joins X to the output in amplify (Cf, and X's coupling to the output and to Ch's
* far plate, which carries the output then); ch_output is the part of Ch's
* input-side plate coupling that faces the output rather than Ch's far plate
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
xrbias ibias 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
vamp_inp amp_inp 0 1.15 ac 0
vamp_inn amp_inn 0 1.15 ac 0
voutp outp 0 0.8
voutn outn 0 0.8
vxp xp 0 1.15 ac 0
vxn xn 0 1.15 ac 0
vcsp csp 0 0.8
vcsn csn 0 0.8
vhap hap 0 1.15 ac 0
vhan han 0 1.15 ac 0
vhbp hbp 0 0.8
vhbn hbn 0 0.8
vvinp vinp 0 0.8
vvinn vinn 0 0.8
vvrefp vrefp_source 0 1.15
vvcm vcm_source 0 0.80
vvrefn vrefn_source 0 0.45
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2
vcmfb cmfb 0 0.65
vlow low 0 0
vdp dp 0 0
vdn dn 0 0

xcore amp_inp amp_inn outp outn cmfb cmfb vbcm xp xn csp csn outp outn hap han hbp hbn
+ vcm ibias low vdd low vdd vdd 0 swecyc_core
xswitches vinp vinn outp outn amp_inp amp_inn xp xn csp csn outp outn hap han hbp hbn
+ vrefp vcm vrefn vrefp low vdd low vdd low vdd low vdd dp dn low low low vdd 0
+ swecyc_switches

* both comparators' ladders load the references, so Vref as the Cs plates see it
xcomparator_up outp outn vrefp vrefn low q_up vdd 0 swecyc_comparator
xcomparator_down outp outn vrefn vrefp low q_down vdd 0 swecyc_comparator

.control
set num_threads=1
alter vxp ac = 1
alter @vxn[acphase] = 180
alter vxn ac = 1
op
let vref = v(vrefp) - v(vrefn)
echo "vref $&vref" > capacitors.record
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let x_total = -imag(i(vxp) - i(vxn)) / 2 / omega
let cs = imag(i(vcsp) - i(vcsn)) / 2 / omega
let cf = imag(i(voutp) - i(voutn) + i(vhbp) - i(vhbn)) / 2 / omega
echo "cs $&cs" >> capacitors.record
echo "cf $&cf" >> capacitors.record
echo "x_total $&x_total" >> capacitors.record
alter vxp ac = 0
alter vxn ac = 0
alter vhap ac = 1
alter @vhan[acphase] = 180
alter vhan ac = 1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let hold_total = -imag(i(vhap) - i(vhan)) / 2 / omega
let ch = imag(i(voutp) - i(voutn) + i(vhbp) - i(vhbn)) / 2 / omega
let ch_output = imag(i(voutp) - i(voutn)) / 2 / omega
echo "ch $&ch" >> capacitors.record
echo "ch_output $&ch_output" >> capacitors.record
echo "hold_total $&hold_total" >> capacitors.record
alter vhap ac = 0
alter vhan ac = 0
alter vamp_inp ac = 1
alter @vamp_inn[acphase] = 180
alter vamp_inn ac = 1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let ota_input = -imag(i(vamp_inp) - i(vamp_inn)) / 2 / omega
echo "ota_input $&ota_input" >> capacitors.record
.endc
.end
