loop gain of the OTA in amplify, hold and common mode (Middlebrook, voltage and current injection)
.include spice/swecyc_core.spice
vvdd vdd 0 {vdd}
vvrefp vrefp_source 0 1.15
vvcm vcm_source 0 0.80
vvrefn vrefn_source 0 0.45
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2

* converter input at its common mode; the load latch keeps it off
vvinp vin_source_p 0 0.80
vvinn vin_source_n 0 0.80
xrvinp vin_source_p vin_p sky130_fd_pr__res_generic_po w=0.5 l=10
xrvinn vin_source_n vin_n sky130_fd_pr__res_generic_po w=0.5 l=10

* amplify (p2, d = 0): phases held at DC, OTA input opened at amp_inp for injection
ibias_a 0 ibias_a 10u
xrbias_a ibias_a 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
xcore_a inp_a inn_a outp_a outn_a cmfb_side_a cmfb_a vbcm_a xp_a xn_a csp_a csn_a outp_a outn_a
+ hap_a han_a hbp_a hbn_a vcm ibias_a 0 vdd vdd 0 vdd 0 swecyc_core
xswitches_a vin_p vin_n outp_a outn_a amp_inp_a amp_inn_a xp_a xn_a csp_a csn_a outp_a outn_a
+ hap_a han_a hbp_a hbn_a vrefp vcm vrefn vrefp cmfb_a vbcm_a 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 vdd 0
+ swecyc_switches
xcomparator_up_a outp_a outn_a vrefp vrefn 0 q_up_a vdd 0 swecyc_comparator
xcomparator_down_a outp_a outn_a vrefn vrefp 0 q_down_a vdd 0 swecyc_comparator

* the control latches are closed in p2 and bistable at DC: their storage nodes are held
* at load = force = force_up = 0, a state in which these sources carry no current
vlatch_load xswitches_a.load_node 0 0
vlatch_force xswitches_a.force_node 0 0
vlatch_force_up xswitches_a.force_up_node 0 0

* hold (p1)
ibias_h 0 ibias_h 10u
xrbias_h ibias_h 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
xcore_h inp_h inn_h outp_h outn_h cmfb_side_h cmfb_h vbcm_h xp_h xn_h csp_h csn_h outp_h outn_h
+ hap_h han_h hbp_h hbn_h vcm ibias_h vdd 0 0 vdd vdd 0 swecyc_core
xswitches_h vin_p vin_n outp_h outn_h amp_inp_h amp_inn_h xp_h xn_h csp_h csn_h outp_h outn_h
+ hap_h han_h hbp_h hbn_h vrefp vcm vrefn vrefp cmfb_h vbcm_h vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0
+ swecyc_switches
xcomparator_up_h outp_h outn_h vrefp vrefn 0 q_up_h vdd 0 swecyc_comparator
xcomparator_down_h outp_h outn_h vrefn vrefp 0 q_down_h vdd 0 swecyc_comparator

* loop breaks: differential at the core's inputs, common mode between cmfb_out and cmfb
vinjp_a inp_a amp_inp_a dc 0 ac 0
vinjn_a inn_a amp_inn_a dc 0 ac 0
iinjp_a 0 inp_a dc 0 ac 0
iinjn_a 0 inn_a dc 0 ac 0
vinjc_a cmfb_a cmfb_side_a dc 0 ac 0
iinjc_a 0 cmfb_a dc 0 ac 0
vinjp_h inp_h amp_inp_h dc 0 ac 0
vinjn_h inn_h amp_inn_h dc 0 ac 0
iinjp_h 0 inp_h dc 0 ac 0
iinjn_h 0 inn_h dc 0 ac 0
vinjc_h cmfb_h cmfb_side_h dc 0 ac 0
iinjc_h 0 cmfb_h dc 0 ac 0

* nodes that reach DC only through capacitors: 3 MOhm to their settled levels,
* poles near 30 kHz, over two decades below the crossings
xrholdp_a amp_inp_a vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrholdn_a amp_inn_a vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrholdp_h amp_inp_h vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrholdn_h amp_inn_h vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
vhold_a hold_a 0 0.63
vhold_h hold_h 0 0.63
xrholdc_a hold_a cmfb_a 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrholdc_h hold_h cmfb_h 0 sky130_fd_pr__res_high_po_0p35 l=3000

.control
set num_threads=1

* cmfb hold levels by bisection on the output common mode; the bounds stay in
* the const plot because a string copy of a vector keeps only six digits
setplot const
let low_a = 0.4
let high_a = 0.9
let low_h = 0.4
let high_h = 0.9
repeat 36
  setplot const
  let middle_a = (low_a + high_a) / 2
  let middle_h = (low_h + high_h) / 2
  alter vhold_a dc = middle_a
  alter vhold_h dc = middle_h
  op
  set above_a = 0
  set above_h = 0
  if (v(outp_a) + v(outn_a)) / 2 > 0.8
    set above_a = 1
  end
  if (v(outp_h) + v(outn_h)) / 2 > 0.8
    set above_h = 1
  end
  setplot const
  if $above_a = 1
    let low_a = middle_a
  else
    let high_a = middle_a
  end
  if $above_h = 1
    let low_h = middle_h
  else
    let high_h = middle_h
  end
end
setplot const
let middle_a = (low_a + high_a) / 2
let middle_h = (low_h + high_h) / 2
alter vhold_a dc = middle_a
alter vhold_h dc = middle_h
op

* the settled CMFB puts the output common mode at vcm + cmfb - vbcm
let input_error = max(abs(v(inp_a) - 1.15), abs(v(inn_a) - 1.15))
let input_error = max(input_error, max(abs(v(inp_h) - 1.15), abs(v(inn_h) - 1.15)))
let common_error = max(abs((v(outp_a) + v(outn_a)) / 2 - 0.8), abs((v(outp_h) + v(outn_h)) / 2 - 0.8))
let cmfb_error = max(abs(v(cmfb_a) - v(vbcm_a)), abs(v(cmfb_h) - v(vbcm_h)))
let common_error = max(common_error, cmfb_error)
let input_mv = input_error * 1000
let common_mv = common_error * 1000
let cmfb_a_mv = (v(cmfb_a) - v(vbcm_a)) * 1000
let cmfb_h_mv = (v(cmfb_h) - v(vbcm_h)) * 1000
echo "operating point: inputs off vcmi by $&input_mv mV, output common mode off vcm by $&common_mv mV"
echo "cmfb - vbcm: amplify $&cmfb_a_mv mV, hold $&cmfb_h_mv mV"
let latch_level = max(v(xswitches_a.load_held), max(v(xswitches_a.force_held), v(xswitches_a.force_up_held)))
let latch_na = max(abs(i(vlatch_load)), max(abs(i(vlatch_force)), abs(i(vlatch_force_up)))) * 1e9
echo "amplify control latches at $&latch_level V, holding sources $&latch_na nA"
set refuse = 0
if latch_level > v(vdd) / 2
  set refuse = 1
end
if input_error > 0.02
  set refuse = 1
end
if common_error > 0.02
  set refuse = 1
end

if $refuse = 1
  echo "loop_op_error = 1"
  quit
end

* differential, voltage injection
alter @vinjp_a[acmag] = 0.5
alter @vinjn_a[acmag] = 0.5
alter @vinjn_a[acphase] = 180
alter @vinjp_h[acmag] = 0.5
alter @vinjn_h[acmag] = 0.5
alter @vinjn_h[acphase] = 180
ac dec 40 10k 3g
let voltage_a = -(v(amp_inp_a) - v(amp_inn_a)) / (v(inp_a) - v(inn_a))
let voltage_h = -(v(amp_inp_h) - v(amp_inn_h)) / (v(inp_h) - v(inn_h))
set differential_voltage = $curplot

* differential, current injection
alter @vinjp_a[acmag] = 0
alter @vinjn_a[acmag] = 0
alter @vinjp_h[acmag] = 0
alter @vinjn_h[acmag] = 0
alter @iinjp_a[acmag] = 0.5
alter @iinjn_a[acmag] = 0.5
alter @iinjn_a[acphase] = 180
alter @iinjp_h[acmag] = 0.5
alter @iinjn_h[acmag] = 0.5
alter @iinjn_h[acphase] = 180
ac dec 40 10k 3g
let current_a = (i(vinjp_a) - i(vinjn_a)) / (1 - i(vinjp_a) + i(vinjn_a))
let current_h = (i(vinjp_h) - i(vinjn_h)) / (1 - i(vinjp_h) + i(vinjn_h))
set differential_current = $curplot

* common mode, voltage injection
alter @iinjp_a[acmag] = 0
alter @iinjn_a[acmag] = 0
alter @iinjp_h[acmag] = 0
alter @iinjn_h[acmag] = 0
alter @vinjc_a[acmag] = 1
alter @vinjc_h[acmag] = 1
ac dec 40 10k 3g
let voltage_ca = -v(cmfb_side_a) / v(cmfb_a)
let voltage_ch = -v(cmfb_side_h) / v(cmfb_h)
set common_voltage = $curplot

* common mode, current injection
alter @vinjc_a[acmag] = 0
alter @vinjc_h[acmag] = 0
alter @iinjc_a[acmag] = 1
alter @iinjc_h[acmag] = 1
ac dec 40 10k 3g
let current_ca = i(vinjc_a) / (1 - i(vinjc_a))
let current_ch = i(vinjc_h) / (1 - i(vinjc_h))

* T = (Tv Ti - 1) / (Tv + Ti + 2); margin at the last unity crossing. The unwrapped
* phase starts where the 3 MOhm holds leave it, near +/-180 degrees at 10 kHz, so each
* phase is taken to the turn on which it lies within 180 degrees of -90 a decade below
* its crossing
set voltage_a = ".voltage_a"
set voltage_h = ".voltage_h"
set voltage_ca = ".voltage_ca"
set voltage_ch = ".voltage_ch"
set current_a = ".current_a"
set current_h = ".current_h"
let voltage_loop = $differential_voltage$voltage_a
let current_loop = $differential_current$current_a
let loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossing_a when loop_mag=1 fall=last
meas ac phase_a find loop_phase at=crossing_a
let decade_a = crossing_a / 10
meas ac phase_a_decade find loop_phase at=$&decade_a
let phase_a = phase_a - 360 * floor((phase_a_decade + 270) / 360)
let voltage_loop = $differential_voltage$voltage_h
let current_loop = $differential_current$current_h
let loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossing_h when loop_mag=1 fall=last
meas ac phase_h find loop_phase at=crossing_h
let decade_h = crossing_h / 10
meas ac phase_h_decade find loop_phase at=$&decade_h
let phase_h = phase_h - 360 * floor((phase_h_decade + 270) / 360)
let voltage_loop = $common_voltage$voltage_ca
let loop = (voltage_loop * current_ca - 1) / (voltage_loop + current_ca + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossing_ca when loop_mag=1 fall=last
meas ac phase_ca find loop_phase at=crossing_ca
let decade_ca = crossing_ca / 10
meas ac phase_ca_decade find loop_phase at=$&decade_ca
let phase_ca = phase_ca - 360 * floor((phase_ca_decade + 270) / 360)
let voltage_loop = $common_voltage$voltage_ch
let loop = (voltage_loop * current_ch - 1) / (voltage_loop + current_ch + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac crossing_ch when loop_mag=1 fall=last
meas ac phase_ch find loop_phase at=crossing_ch
let decade_ch = crossing_ch / 10
meas ac phase_ch_decade find loop_phase at=$&decade_ch
let phase_ch = phase_ch - 360 * floor((phase_ch_decade + 270) / 360)

let crossing_a_mhz = crossing_a / 1e6
let crossing_h_mhz = crossing_h / 1e6
let crossing_ca_mhz = crossing_ca / 1e6
let crossing_ch_mhz = crossing_ch / 1e6
echo "crossings: amplify $&crossing_a_mhz MHz, hold $&crossing_h_mhz MHz, common mode $&crossing_ca_mhz and $&crossing_ch_mhz MHz"

let pm_amplify_deg = 180 + phase_a
let pm_hold_deg = 180 + phase_h
let pm_cm_deg = min(180 + phase_ca, 180 + phase_ch)
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
