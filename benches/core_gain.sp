DC differential gain of the OTA at the ports of swecyc_core, zero differential output
vvdd vdd 0 {vdd}
ibias 0 ibias_source 10u
xrbias ibias_source 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
xribias ibias_source ibias sky130_fd_pr__res_generic_po w=2 l=2
vvcm vcm_source 0 0.80
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2

* inputs at vcmi through the switches' on-resistance
vinp inp_source 0 1.15
vinn inn_source 0 1.15
xrinp inp_source inp sky130_fd_pr__res_generic_po w=0.5 l=10
xrinn inn_source inn sky130_fd_pr__res_generic_po w=0.5 l=10

* outputs held by meters at vcm
vmeter_p outp 0 0.80
vmeter_n outn 0 0.80

* hold phase at DC: p1 high, p2 low
xrp1 vdd p1 sky130_fd_pr__res_generic_po w=0.5 l=10
xrp1b p1b 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrp2 p2 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrp2b vdd p2b sky130_fd_pr__res_generic_po w=0.5 l=10

* cmfb held through a poly resistor at the level where the meters carry no
* common-mode current; cmfb_out joins it as swecyc_adc joins them
vhold hold 0 0.65
xrhold hold cmfb 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrjoin cmfb_out cmfb sky130_fd_pr__res_generic_po w=2 l=2

* capacitor plates reach DC through the switches in the converter: here through poly resistors to vcm
xrxp xp vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrxn xn vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrcsp csp vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrcsn csn vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrcfp cfp vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrcfn cfn vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrhap hap vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrhan han vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrhbp hbp vcm sky130_fd_pr__res_generic_po w=0.5 l=10
xrhbn hbn vcm sky130_fd_pr__res_generic_po w=0.5 l=10

xcore inp inn outp outn cmfb_out cmfb vbcm xp xn csp csn cfp cfn hap han hbp hbn
+ vcm ibias p1 p1b p2 p2b vdd 0 swecyc_core

.control
set num_threads=1

* cmfb by secant steps on the common-mode meter current
set hold_a = 0.55
set hold_b = 0.75
alter vhold dc = $hold_a
op
let current_a = i(vmeter_p) + i(vmeter_n)
set current_a = "$&current_a"
repeat 6
  alter vhold dc = $hold_b
  op
  let current_b = i(vmeter_p) + i(vmeter_n)
  let hold_next = $hold_b - current_b * ($hold_b - $hold_a) / (current_b - $current_a)
  set hold_a = $hold_b
  set current_a = "$&current_b"
  set hold_b = "$&hold_next"
end
alter vhold dc = $hold_b
op
let common_na = (i(vmeter_p) + i(vmeter_n)) * 1e9
echo "cmfb $hold_b V, vbcm $&v(vbcm) V, common-mode meter current $&common_na nA"

* transconductance from 1 mV differential on the inputs
alter vinp dc = 1.1505
alter vinn dc = 1.1495
op
let input_current = i(vmeter_p) - i(vmeter_n)
set input_current = "$&input_current"
alter vinp dc = 1.1495
alter vinn dc = 1.1505
op
let transconductance = abs($input_current - (i(vmeter_p) - i(vmeter_n))) / 2m
set transconductance = "$&transconductance"
alter vinp dc = 1.15
alter vinn dc = 1.15

* output conductance from 10 mV differential on the outputs
alter vmeter_p dc = 0.805
alter vmeter_n dc = 0.795
op
let output_current = i(vmeter_p) - i(vmeter_n)
set output_current = "$&output_current"
alter vmeter_p dc = 0.795
alter vmeter_n dc = 0.805
op
let conductance = abs($output_current - (i(vmeter_p) - i(vmeter_n))) / 20m
let gain = 20 * log10($transconductance / conductance)
let gm_us = $transconductance * 1e6
echo "gm_us = $&gm_us"
echo "gain_db = $&gain"
.endc
.end
