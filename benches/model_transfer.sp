residue transfer r(1) of nine held inputs, on transistors, for the model's agreement
.include spice/swecyc_adc.spice

.param period = 833.333n
.param half = {period / 2}
.param edge = 1n
.param lead = 50n
.param frame = {2 * period}

* two-cycle frames: cycle 0 loads, cycle 1 holds r(0), decides d(1) and amplifies,
* and the next frame's cycle 0 holds r(1); load changes on the rising clock edge
* as the sequencer's does
vclock clock_source 0 pulse(0 {vdd} lead edge edge 'half - edge' period)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
vload load_source 0 pwl(0 0 'lead + edge' 0 'lead + 2 * edge' {vdd}
+ 'lead + period + edge' {vdd} 'lead + period + 2 * edge' 0 frame 0 r=0)
xrload load_source load sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce force 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

* the input is read where it has settled, late in the hold of cycle 1, as Ch's sample
* follows the source and not the port's dip while the load switch is closed;
* frames 0 to 5 warm up at zero, as the output common mode settles from the supply
* ramp in about 9 us at ss (1.2 us time constant); frames 6 to 14 take the nine
* levels, which change 200 ns before their frame, in a p2 that does not load
.param change = {lead + 6 * frame - 200n}
vinput input_source 0 pwl(0 0 change 0 'change + edge' -0.69
+ 'change + frame' -0.69 'change + frame + edge' -0.42
+ 'change + 2 * frame' -0.42 'change + 2 * frame + edge' -0.205
+ 'change + 3 * frame' -0.205 'change + 3 * frame + edge' -0.145
+ 'change + 4 * frame' -0.145 'change + 4 * frame + edge' 0
+ 'change + 5 * frame' 0 'change + 5 * frame + edge' 0.145
+ 'change + 6 * frame' 0.145 'change + 6 * frame + edge' 0.205
+ 'change + 7 * frame' 0.205 'change + 7 * frame + edge' 0.42
+ 'change + 8 * frame' 0.42 'change + 8 * frame + edge' 0.69)
vinp inp_source 0 0.8
vinn inn_source 0 0.8
einp inp_drive inp_source input_source 0 0.5
einn inn_drive inn_source input_source 0 -0.5
xrinp inp_drive vinp sky130_fd_pr__res_generic_po w=0.5 l=10
xrinn inn_drive vinn sky130_fd_pr__res_generic_po w=0.5 l=10

.include benches/references.spice

xdut vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn vdd 0 swecyc_adc

.control
set num_threads=1
* tolerances from a convergence run (Design failures, "Model missed the transistor
* residue transfer"): at the default trtol of 7 the largest residue carries 2 mV of
* integration error
option trtol=1 reltol=1e-4
save v(xdut.outp) v(xdut.outn) v(vinp) v(vinn) v(xdut.p1) v(dp) v(dn)
tran 0.5n 25.52u 0 5n
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
let period = 833.333e-9
let lead = 50e-9
echo "levels 9" > transfer.record
let level = 0
while level < 9
  let frame_start = lead + (2 * level + 12) * period
  let decided_at = frame_start + 1.5 * period + 40n
  let cycle_one = frame_start + 0.75 * period
  let next_frame = frame_start + 1.75 * period
  meas tran dp_level find v(dp) at=$&decided_at
  meas tran dn_level find v(dn) at=$&decided_at
  meas tran held_fall when v(xdut.p1)=0.9 fall=1 td=$&cycle_one
  meas tran residue_fall when v(xdut.p1)=0.9 fall=1 td=$&next_frame
  let held_at = held_fall - 20n
  let residue_at = residue_fall - 20n
  meas tran held_value find residue at=$&held_at
  meas tran input_end find input at=$&held_at
  meas tran residue_value find residue at=$&residue_at
  echo "input_$&level $&input_end" >> transfer.record
  echo "held_$&level $&held_value" >> transfer.record
  echo "residue_$&level $&residue_value" >> transfer.record
  echo "dp_$&level $&dp_level" >> transfer.record
  echo "dn_$&level $&dn_level" >> transfer.record
  let level = level + 1
end
.endc
.end
