model block parameters: capacitors, OTA transfer, slew, noise and loop time constants

* the kit draws mismatch per instance as the deck is read, so every figure of the
* sample comes from this deck in one ngspice process, with alter between analyses;
* the comparators' thresholds come from benches/model_comparators.sp, whose
* transients would cost 1.4 s a step here, where the core is solved at every point

* supply, references and bias as the bench provides them
vvdd vdd 0 {vdd}
vvrefp vrefp_source 0 1.15
vvcm vcm_source 0 0.80
vvrefn vrefn_source 0 0.45
xrvrefp vrefp_source vrefp sky130_fd_pr__res_generic_po w=2 l=2
xrvcm vcm_source vcm sky130_fd_pr__res_generic_po w=2 l=2
xrvrefn vrefn_source vrefn sky130_fd_pr__res_generic_po w=2 l=2
ibias 0 ibias 10u
xrbias ibias 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
* records the deck's own temperature
btemperature temperature 0 v = temper

* the sample's core and switches: capacitors, OTA transfer, slew, noise

* CMFB switches in hold, its output joined to cmfb as in swecyc_adc
xcore amp_inp amp_inn outp outn cmfb cmfb vbcm xp xn csp csn cfp cfn hap han hbp hbn
+ vcm ibias vdd 0 0 vdd vdd 0 swecyc_core

* every signal switch open, as in the instants where X and the plates float
xswitches vinp vinn outp outn amp_inp amp_inn xp xn csp csn outp outn hap han hbp hbn
+ vrefp vcm vrefn vrefp cmfb vbcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0 swecyc_switches

* the control latches are closed with p1 low and bistable at DC: their storage nodes
* are held at load = force = force_up = 0, a state in which these sources carry no current
vlatch_load xswitches.load_node 0 0
vlatch_force xswitches.force_node 0 0
vlatch_force_up xswitches.force_up_node 0 0

* converter input at its common mode
vvinp vin_source_p 0 0.80
vvinn vin_source_n 0 0.80
xrvinp vin_source_p vinp sky130_fd_pr__res_generic_po w=0.5 l=10
xrvinn vin_source_n vinn sky130_fd_pr__res_generic_po w=0.5 l=10

* wire loads between blocks, as swecyc_adc has them
cwire_amp_inp amp_inp 0 10f
cwire_amp_inn amp_inn 0 10f
cwire_cmfb cmfb 0 15f
cwire_vbcm vbcm 0 10f

* capacitor plates held at their levels; the AC current into a held plate is j w C
vxp xp 0 dc 1.15 ac 0
vxn xn 0 dc 1.15 ac 0
vcsp csp 0 dc 0.80 ac 0
vcsn csn 0 dc 0.80 ac 0
vcfp cfp 0 dc 0.80 ac 0
vcfn cfn 0 dc 0.80 ac 0
vhap hap 0 dc 1.15 ac 0
vhan han 0 dc 1.15 ac 0
vhbp hbp 0 dc 0.80 ac 0
vhbn hbn 0 dc 0.80 ac 0

* OTA inputs at vcmi = vrefp plus and minus half the differential input
vcmi cmi 0 1.15
einput_p input_drive_p cmi servo 0 0.5
einput_n input_drive_n cmi servo 0 -0.5
vinput_p amp_inp input_drive_p dc 0 ac 0
vinput_n amp_inn input_drive_n dc 0 ac 0

* outputs held by meters at vcm plus and minus half the target output
voutput_cm output_cm 0 0.80
eoutput_p output_drive_p output_cm target 0 0.5
eoutput_n output_drive_n output_cm target 0 -0.5
vmeter_p output_drive_p outp 0
vmeter_n output_drive_n outn 0

* bench-side servos, test equipment around the OTA and no part of the IP: the
* differential input and cmfb move until the meters carry no current, so the held
* outputs are where the free ones would settle. Their gains are sources that are
* zero at DC, so only the transient below closes them
bservo servo servo_origin v = v(servo_gain) * (i(vmeter_n) - i(vmeter_p))
vservo_origin servo_origin 0 0
bcmfb cmfb cmfb_base v = -v(cmfb_gain) * (i(vmeter_p) + i(vmeter_n))
ecmfb_base cmfb_base cmfb_origin vbcm 0 1
vcmfb_origin cmfb_origin 0 0

* the transient's quasi-static script, a level a second: gains up at zero output (1 s),
* then outputs from -0.90 to +0.90 V in 0.05 V steps (2 to 38 s)
vtarget target 0 pwl(0 0 1 0 2 -0.90 38 0.90)
vservo_gain servo_gain 0 pwl(0 0 1 1e8)
vcmfb_gain cmfb_gain 0 pwl(0 0 1 1e8)

* short-circuit output current for .noise: over the transconductance it is the input-referred noise
hsense_p sense sense_middle vmeter_p 1e4
hsense_n sense_middle 0 vmeter_n -1e4

* loop configuration: amplify and hold time constants

* an instance of its own, so its mismatch draw is not the sample's: mismatch moves
* the time constants by a few percent, where each phase lasts over 20 of them
ibias_loop 0 ibias_loop 10u
xrbias_loop ibias_loop 0 0 sky130_fd_pr__res_high_po_0p35 l=3000
xcore_loop inp_loop inn_loop outp_loop outn_loop cmfb_loop cmfb_loop vbcm_loop xp_loop xn_loop
+ csp_loop csn_loop outp_loop outn_loop hap_loop han_loop hbp_loop hbn_loop
+ vcm ibias_loop p1_loop p1b_loop p2_loop p2b_loop vdd 0 swecyc_core
xswitches_loop vinp vinn outp_loop outn_loop amp_inp_loop amp_inn_loop xp_loop xn_loop csp_loop csn_loop
+ outp_loop outn_loop hap_loop han_loop hbp_loop hbn_loop vrefp vcm vrefn vrefp cmfb_loop vbcm_loop
+ p1_loop p1b_loop p1e_loop p1eb_loop p2_loop p2b_loop p2e_loop p2eb_loop 0 vdd 0 0 0 vdd 0 swecyc_switches
xcomparator_up_loop outp_loop outn_loop vrefp vrefn 0 q_up_loop vdd 0 swecyc_comparator
xcomparator_down_loop outp_loop outn_loop vrefn vrefp 0 q_down_loop vdd 0 swecyc_comparator
vlatch_load_loop xswitches_loop.load_node 0 0
vlatch_force_loop xswitches_loop.force_node 0 0
vlatch_force_up_loop xswitches_loop.force_up_node 0 0
cwire_outp_loop outp_loop 0 20f
cwire_outn_loop outn_loop 0 20f
cwire_amp_inp_loop amp_inp_loop 0 10f
cwire_amp_inn_loop amp_inn_loop 0 10f
cwire_cmfb_loop cmfb_loop 0 15f
cwire_vbcm_loop vbcm_loop 0 10f

* phases held at DC, at vdd or 0 by the gains that alter sets; amplify first (d = 0)
ep1_loop p1_loop 0 vdd 0 0
ep1b_loop p1b_loop 0 vdd 0 1
ep1e_loop p1e_loop 0 vdd 0 0
ep1eb_loop p1eb_loop 0 vdd 0 1
ep2_loop p2_loop 0 vdd 0 1
ep2b_loop p2b_loop 0 vdd 0 0
ep2e_loop p2e_loop 0 vdd 0 1
ep2eb_loop p2eb_loop 0 vdd 0 0

* loop break at the core's inputs, voltage and current injection (Middlebrook)
vinject_p inp_loop amp_inp_loop dc 0 ac 0
vinject_n inn_loop amp_inn_loop dc 0 ac 0
iinject_p 0 inp_loop dc 0 ac 0
iinject_n 0 inn_loop dc 0 ac 0

* nodes that reach DC only through capacitors: 3 MOhm to their settled levels, poles
* near 30 kHz; cmfb's level comes from a servo on the output common mode, test
* equipment that acts far below the crossings
xrhold_p amp_inp_loop vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
xrhold_n amp_inn_loop vrefp 0 sky130_fd_pr__res_high_po_0p35 l=3000
bhold_loop hold_loop 0 v = v(vbcm_loop) + 100 * ((v(outp_loop) + v(outn_loop)) / 2 - 0.80)
xrhold_cmfb hold_loop cmfb_loop 0 sky130_fd_pr__res_high_po_0p35 l=3000

.control
set num_threads=1
set record = blocks.record
* 1 TOhm from every node to ground: the open switches leave nodes between off devices
* that float in the operating point of .noise, which otherwise fails at some samples
option rshunt=1e12
* straight to gmin stepping: plain Newton does not converge here and costs 0.3 s an operating point
option noopiter

* OTA transfer and the common mode at zero output, quasi-static; gear damps the
* stiff nodes that trapezoidal steps of a second would leave ringing
option method=gear
save v(vdd) v(temperature) v(vrefp) v(vrefn) v(cmfb) v(vbcm) v(amp_inp) v(amp_inn) v(outp) v(outn) i(vmeter_p) i(vmeter_n)
+ v(inp_loop) v(inn_loop) v(outp_loop) v(outn_loop) v(cmfb_loop) v(vbcm_loop)
+ v(xswitches_loop.load_held) v(xswitches_loop.force_held) v(xswitches_loop.force_up_held)
tran 1 38 0 1
linearize
let value = v(vdd)[0]
echo "vdd $&value" > $record
let value = v(temperature)[0]
echo "temperature $&value" >> $record
let value = v(vrefp)[0]
echo "vrefp $&value" >> $record
let value = v(vrefn)[0]
echo "vrefn $&value" >> $record
let output = v(outp) - v(outn)
let input = v(amp_inp) - v(amp_inn)
let residual = i(vmeter_p) - i(vmeter_n)
let point = 0
while point < 37
  let index = point + 2
  let value = output[index]
  echo "transfer_output_$&point $&value" >> $record
  let value = input[index]
  echo "transfer_input_$&point $&value" >> $record
  let value = residual[index]
  echo "transfer_residual_$&point $&value" >> $record
  let point = point + 1
end
let value = input[1]
echo "offset $&value" >> $record
set offset = "$&value"
* the CMFB settles the output common mode at vcm + cmfb - vbcm
let value = v(cmfb)[1] - v(vbcm)[1]
echo "common_mode_error $&value" >> $record
set cmfb_offset = "$&value"
* the loop copy's operating point in amplify
let value = max(abs(v(inp_loop)[1] - 1.15), abs(v(inn_loop)[1] - 1.15))
echo "loop_input_error_amplify $&value" >> $record
let value = (v(outp_loop)[1] + v(outn_loop)[1]) / 2 - 0.80
echo "loop_common_error_amplify $&value" >> $record
let value = v(cmfb_loop)[1] - v(vbcm_loop)[1]
echo "loop_cmfb_error_amplify $&value" >> $record
let value = max(v(xswitches_loop.load_held)[1], max(v(xswitches_loop.force_held)[1], v(xswitches_loop.force_up_held)[1]))
echo "loop_latch_level_amplify $&value" >> $record
destroy all
option method=trap
save all

* input and cmfb at their levels of zero output for the small-signal analyses; each
* analysis keeps its operating point in the plot before its own
alter vservo_origin dc = $offset
alter vcmfb_origin dc = $cmfb_offset
option keepopinfo

* capacitors at 1 MHz (the first point of each sweep) with each pair of plates driven
* differentially, as the converter drives them, in the same sweeps as the loop gain:
* C = -Im(I / V) / w at the driven plate, Im(I / V) / w at a held one. cfp, outp
* and the far plate of Ch carry the output in the converter, so the couplings of X
* and of Ch's input-side plate to each are read apart
set voltage_name = ".loop_voltage"

* amplify, voltage injection; X
alter vxp acmag = 1
alter vxn acmag = 1
alter vxn acphase = 180
alter vinject_p acmag = 0.5
alter vinject_n acmag = 0.5
alter vinject_n acphase = 180
ac dec 20 1meg 300meg
let omega = 2 * pi * frequency[0]
foreach side p n
  let drive = v(x$side)[0]
  let value = -imag(i(vx$side)[0] / drive) / omega
  echo "x_total_$side $&value" >> $record
  let value = imag(i(vcs$side)[0] / drive) / omega
  echo "cs_$side $&value" >> $record
  let value = imag(i(vcf$side)[0] / drive) / omega
  echo "cf_$side $&value" >> $record
  let value = imag(i(vinput_$side)[0] / drive) / omega
  echo "x_to_input_$side $&value" >> $record
  let value = imag(i(vhb$side)[0] / drive) / omega
  echo "x_to_hb_$side $&value" >> $record
  let value = -imag(i(vmeter_$side)[0] / drive) / omega
  echo "x_to_output_$side $&value" >> $record
end
let loop_voltage = -(v(amp_inp_loop) - v(amp_inn_loop)) / (v(inp_loop) - v(inn_loop))
set voltage_plot = $curplot
setplot previous
let value = v(amp_inp) - v(amp_inn) - $offset
echo "small_signal_input_error $&value" >> $record
let value = v(cmfb) - v(vbcm) - $cmfb_offset
echo "small_signal_cmfb_error $&value" >> $record
alter vxp acmag = 0
alter vxn acmag = 0
alter vinject_p acmag = 0
alter vinject_n acmag = 0

* amplify, current injection; the hold plates facing the OTA input
alter vhap acmag = 1
alter vhan acmag = 1
alter vhan acphase = 180
alter iinject_p acmag = 0.5
alter iinject_n acmag = 0.5
alter iinject_n acphase = 180
ac dec 20 1meg 300meg
let omega = 2 * pi * frequency[0]
foreach side p n
  let drive = v(ha$side)[0]
  let value = -imag(i(vha$side)[0] / drive) / omega
  echo "ha_total_$side $&value" >> $record
  let value = imag(i(vhb$side)[0] / drive) / omega
  echo "ch_$side $&value" >> $record
  let value = imag(i(vinput_$side)[0] / drive) / omega
  echo "ha_to_input_$side $&value" >> $record
  let value = imag(i(vcf$side)[0] / drive) / omega
  echo "ha_to_cf_$side $&value" >> $record
  let value = -imag(i(vmeter_$side)[0] / drive) / omega
  echo "ha_to_output_$side $&value" >> $record
end
let loop_current = (i(vinject_p) - i(vinject_n)) / (1 - i(vinject_p) + i(vinject_n))
let loop_voltage = $voltage_plot$voltage_name
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
let loop_magnitude = mag(loop)
meas ac crossing when loop_magnitude=1 fall=last
echo "crossing_amplify $&crossing" >> $record
alter vhap acmag = 0
alter vhan acmag = 0
alter iinject_p acmag = 0
alter iinject_n acmag = 0

* input-referred differential noise of the OTA, outputs at vcm: an estimate from
* .noise of a circuit that runs clocked
noise v(sense) vinput_p dec 1 10k 10meg
setplot previous
let value = inoise_spectrum[0] * inoise_spectrum[0]
echo "noise_10khz $&value" >> $record
let value = inoise_spectrum[3] * inoise_spectrum[3]
echo "noise_floor $&value" >> $record
let value = frequency[3]
echo "noise_floor_frequency $&value" >> $record

* hold, voltage injection; the OTA inputs
alter ep1_loop gain = 1
alter ep1b_loop gain = 0
alter ep1e_loop gain = 1
alter ep1eb_loop gain = 0
alter ep2_loop gain = 0
alter ep2b_loop gain = 1
alter ep2e_loop gain = 0
alter ep2eb_loop gain = 1
alter vinput_p acmag = 1
alter vinput_n acmag = 1
alter vinput_n acphase = 180
alter vinject_p acmag = 0.5
alter vinject_n acmag = 0.5
alter vinject_n acphase = 180
ac dec 20 1meg 300meg
let omega = 2 * pi * frequency[0]
foreach side p n
  let drive = v(amp_in$side)[0]
  let value = -imag(i(vinput_$side)[0] / drive) / omega
  echo "input_total_$side $&value" >> $record
end
let loop_voltage = -(v(amp_inp_loop) - v(amp_inn_loop)) / (v(inp_loop) - v(inn_loop))
set voltage_plot = $curplot
alter vinput_p acmag = 0
alter vinput_n acmag = 0
alter vinject_p acmag = 0
alter vinject_n acmag = 0

* hold, current injection; the hold plates facing the output. Its operating point,
* with the OTA's input 0.3 V from zero output and cmfb held at its level there,
* gives the slewing currents
let slew_input = $offset + 0.3
alter vservo_origin dc = slew_input
alter vhbp acmag = 1
alter vhbn acmag = 1
alter vhbn acphase = 180
alter iinject_p acmag = 0.5
alter iinject_n acmag = 0.5
alter iinject_n acphase = 180
ac dec 20 1meg 300meg
let omega = 2 * pi * frequency[0]
foreach side p n
  let drive = v(hb$side)[0]
  let value = -imag(i(vhb$side)[0] / drive) / omega
  echo "hb_total_$side $&value" >> $record
  let value = imag(i(vha$side)[0] / drive) / omega
  echo "ch_from_hb_$side $&value" >> $record
end
let loop_current = (i(vinject_p) - i(vinject_n)) / (1 - i(vinject_p) + i(vinject_n))
let loop_voltage = $voltage_plot$voltage_name
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
let loop_magnitude = mag(loop)
meas ac crossing when loop_magnitude=1 fall=last
echo "crossing_hold $&crossing" >> $record
setplot previous
let value = i(vmeter_p)
echo "slew_p $&value" >> $record
let value = i(vmeter_n)
echo "slew_n $&value" >> $record
let value = v(amp_inp) - v(amp_inn) - $offset
echo "slew_input $&value" >> $record
let value = max(abs(v(inp_loop) - 1.15), abs(v(inn_loop) - 1.15))
echo "loop_input_error_hold $&value" >> $record
let value = (v(outp_loop) + v(outn_loop)) / 2 - 0.80
echo "loop_common_error_hold $&value" >> $record
let value = v(cmfb_loop) - v(vbcm_loop)
echo "loop_cmfb_error_hold $&value" >> $record
let value = max(v(xswitches_loop.load_held), max(v(xswitches_loop.force_held), v(xswitches_loop.force_up_held)))
echo "loop_latch_level_hold $&value" >> $record

echo "complete 1" >> $record
.endc
.end
