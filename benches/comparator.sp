swecyc comparator: decision time, thresholds of both signs, power

* references and supply
vsupply vdd 0 {vdd}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.45

* ota outputs: about 4 kOhm closed-loop output impedance and 1.5 pF per side
vinp source_p 0 pwl(0 0.8 1u 0.8)
vinn source_n 0 pwl(0 0.8 1u 0.8)
xrsource_p source_p inp sky130_fd_pr__res_generic_po w=0.5 l=42
xrsource_n source_n inn sky130_fd_pr__res_generic_po w=0.5 l=42
xcload_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1
xcload_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1

* strobe from a driver of about 1 kOhm
vstrobe strobe_source 0 pulse(0 {vdd} 100n 0.3n 0.3n 400n 833.3n)
xrstrobe strobe_source strobe sky130_fd_pr__res_generic_po w=0.5 l=10

* the two comparators of the converter
xdp inp inn vrefp vrefn strobe dp vdd 0 swecyc_comparator
xdn inp inn vrefn vrefp strobe dn vdd 0 swecyc_comparator

* sequencer inputs
xload_pn dp_b dp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_pp dp_b dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_nn dn_b dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_np dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
option noinit
let nominal = 0.7/4
set nominal = $&nominal
save v(vdd) v(strobe) v(dp) v(dn) v(inp) v(inn) i(vsupply) i(vrefp)

* decision: -10, +10, -10 mV overdrive around the nominal +vref/4, input moved
* while reset. A mismatch sample whose threshold is over 10 mV off never toggles
* here: its decision figures are left out, and the row reads them at the corners only.
let vlow = 0.8 + ($nominal - 0.01)/2
let vhigh = 0.8 + ($nominal + 0.01)/2
alter @vinp[pwl] = [ 0 $&vlow 600n $&vlow 610n $&vhigh 1433n $&vhigh 1443n $&vlow ]
let vlow = 0.8 - ($nominal - 0.01)/2
let vhigh = 0.8 - ($nominal + 0.01)/2
alter @vinn[pwl] = [ 0 $&vlow 600n $&vlow 610n $&vhigh 1433n $&vhigh 1443n $&vlow ]
tran 0.1n 2600n
meas tran supply find v(vdd) at=1n
let half = supply/2
set half = $&half
let dp_up = -1
let dp_down = -1
meas tran strobe_up2 when v(strobe)=$half rise=2
meas tran dp_up when v(dp)=$half rise=1 from=900n
meas tran strobe_up3 when v(strobe)=$half rise=3
meas tran dp_down when v(dp)=$half fall=1 from=1700n
if dp_up > 0
  if dp_down > 0
    let input_difference = v(inp) - v(inn)
    meas tran kick_high max input_difference from=925n to=1420n
    meas tran kick_low min input_difference from=925n to=1420n
    let kickback_mv = 1000*(kick_high - kick_low)
    echo "kickback_mv = $&kickback_mv"
    let rise_ns = (dp_up - strobe_up2)*1e9
    let fall_ns = (dp_down - strobe_up3)*1e9
    echo "decision_rise_ns = $&rise_ns"
    echo "decision_fall_ns = $&fall_ns"
    let decision_ns = rise_ns
    if fall_ns > rise_ns
      let decision_ns = fall_ns
    end
    echo "decision_ns = $&decision_ns"
  end
end

* power: both comparators over two strobe periods; ladder current apart
meas tran supply_avg avg i(vsupply) from=933.3n to=2600n
meas tran ladder_avg avg i(vrefp) from=933.3n to=2600n
let power_uw = -supply_avg*supply*1e6
let ladder_ua = -ladder_avg*1e6
echo "power_uw = $&power_uw"
echo "ladder_ua = $&ladder_ua"

* thresholds: 8-step bisection over +/-80 mV (0.6 mV) on a held input, decision of the
* second strobe; a search that never moves one bound prints no error
foreach side 1 -1
  let low = $side*$nominal - 0.08
  let high = $side*$nominal + 0.08
  set low = $&low
  set high = $&high
  set moved_low = 0
  set moved_high = 0
  set step = 0
  while $step < 8
    let middle = ($low + $high)/2
    let level_p = 0.8 + middle/2
    let level_n = 0.8 - middle/2
    alter @vinp[pwl] = [ 0 $&level_p 1u $&level_p ]
    alter @vinn[pwl] = [ 0 $&level_n 1u $&level_n ]
    set middle = $&middle
    * 2 ns step limit: against 0.5 ns it moved a threshold by at most one
    * bisection step at tt and in two samples, for 40 % less CPU
    tran 0.2n 1000n 0 2n
    meas tran supply find v(vdd) at=1n
    if $side > 0
      meas tran q_final find v(dp) at=995n
    else
      meas tran q_final find v(dn) at=995n
    end
    if q_final > supply/2
      set high = $middle
      set moved_high = 1
    else
      set low = $middle
      set moved_low = 1
    end
    let step = $step + 1
    set step = $&step
  end
  let found = ($low + $high)/2
  let found_mv = 1000*found
  let error = found_mv - $side*1000*$nominal
  let inside = $moved_low * $moved_high
  if $side > 0
    echo "threshold_mv = $&found_mv"
    set error_p = $&error
    set inside_p = $&inside
  else
    echo "threshold_n_mv = $&found_mv"
    set error_n = $&error
    set inside_n = $&inside
  end
end

if $inside_p * $inside_n > 0
  * error against the nominal +/-175 mV, signed, then the worse magnitude
  echo "threshold_error_p_mv = $error_p"
  echo "threshold_error_n_mv = $error_n"
  let threshold_error_mv = abs($error_p)
  if abs($error_n) > abs($error_p)
    let threshold_error_mv = abs($error_n)
  end
  echo "threshold_error_mv = $&threshold_error_mv"
else
  echo "a threshold lies outside the search range: no threshold error printed"
end
.endc
.end
