start-up of the OTA and its common-mode feedback from a supply ramp
.include spice/swecyc_core.spice

* supply ramp from zero, references through 50 Ohm, 10 uA into ibias
vvdd vdd 0 pwl(0 0 100n {vdd})
vvrefp vrefp_source 0 1.15
vvcm vcm_source 0 0.80
vvrefn vrefn_source 0 0.45
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2
ibias 0 ibias 10u
xrbias ibias 0 0 sky130_fd_pr__res_high_po_0p35 l=3000

.param period = 833.333n
.param half = {period / 2}
.param gap = 5n
.param edge = 1n

* phase drivers: inverters on the ramping supply, so that no phase rises above it;
* the early phases fall 2 ns ahead
vp1_drive p1_drive 0 pulse({vdd} 0 gap edge edge 'half - 2 * gap - edge' period)
vp2_drive p2_drive 0 pulse({vdd} 0 'half + gap' edge edge 'half - 2 * gap - edge' period)
vp1e_drive p1e_drive 0 pulse({vdd} 0 gap edge edge 'half - 2 * gap - edge - 2n' period)
vp2e_drive p2e_drive 0 pulse({vdd} 0 'half + gap' edge edge 'half - 2 * gap - edge - 2n' period)
.subckt phase_driver in out outb vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb outb out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xdrive_p1 p1_drive p1 p1b vdd phase_driver
xdrive_p2 p2_drive p2 p2b vdd phase_driver
xdrive_p1e p1e_drive p1e p1eb vdd phase_driver
xdrive_p2e p2e_drive p2e p2eb vdd phase_driver

* every cycle loads the zero input: with d = 0 alone the residue would double each cycle
vvinp vin_source_p 0 0.80
vvinn vin_source_n 0 0.80
xrvinp vin_source_p vin_p sky130_fd_pr__res_generic_po w=0.5 l=10
xrvinn vin_source_n vin_n sky130_fd_pr__res_generic_po w=0.5 l=10
xrdp dp 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrdn dn vdd sky130_fd_pr__res_generic_po w=0.5 l=10
xrload load vdd sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce force 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

xcore amp_inp amp_inn outp outn cmfb cmfb vbcm xp xn csp csn outp outn hap han hbp hbn
+ vcm ibias p1 p1b p2 p2b vdd 0 swecyc_core
cwire_cmfb cmfb 0 15f
cwire_vbcm vbcm 0 10f
xswitches vin_p vin_n outp outn amp_inp amp_inn xp xn csp csn outp outn hap han hbp hbn
+ vrefp vcm vrefn vrefp cmfb vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn load force force_up vdd 0
+ swecyc_switches

* comparators in reset load the outputs
xcomparator_up outp outn vrefp vrefn strobe q_up vdd 0 swecyc_comparator
xcomparator_down outp outn vrefn vrefp strobe q_down vdd 0 swecyc_comparator
xrstrobe strobe 0 sky130_fd_pr__res_generic_po w=0.5 l=10

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(cmfb) v(vbcm)
tran 1n 20.01u 0 5n
let common_error = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
* settled error at the end of the last hold and amplify phases before 20 us
meas tran hold_error_mv find common_error at=19.5717u
meas tran amplify_error_mv find common_error at=19.9917u
let cm_error_mv = max(hold_error_mv, amplify_error_mv)
echo "cm_error_mv = $&cm_error_mv"
meas tran cmfb_level find v(cmfb) at=20u
meas tran vbcm_level find v(vbcm) at=20u
.endc
.end
