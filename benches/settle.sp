residue settling of the converter, amplify and hold
.include spice/swecyc_adc.spice

* gear integration: trapezoidal steps at a truncation tolerance of 7 read up to 0.13 mV
* of integration error as settling, and at 1 still 0.10 mV (ff_cold); gear at 7 reads the
* converged run within 0.1 uV at every corner (design review, convergence table)
.option method=gear

.param period = 833.333n
.param half = {period / 2}
.param long = 2u
.param edge = 1n
.param lead = 50n
.param frame = {2 * period + 2 * long}

* one frame, repeated: cycle 0 loads, cycle 1 has a long hold and a long amplify, cycle 2 is normal
vclock clock_source 0 pwl(0 0 lead 0 'lead + edge' {vdd}
+ 'lead + half' {vdd} 'lead + half + edge' 0
+ 'lead + period' 0 'lead + period + edge' {vdd}
+ 'lead + period + long' {vdd} 'lead + period + long + edge' 0
+ 'lead + period + 2 * long' 0 'lead + period + 2 * long + edge' {vdd}
+ 'lead + period + 2 * long + half' {vdd} 'lead + period + 2 * long + half + edge' 0
+ frame 0 r=0)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
vload load_source 0 pwl(0 0 'lead + edge' 0 'lead + 2 * edge' {vdd}
+ 'lead + period + edge' {vdd} 'lead + period + 2 * edge' 0 frame 0 r=0)
xrload load_source load sky130_fd_pr__res_generic_po w=0.5 l=10

* frames 0 and 1 warm up at zero; then full scale both signs, d = +1 and -1 well past the thresholds,
* d = 0 just below +Vref/4, and a residue near zero
.param change = {lead - 200n}
vinput input_source 0 pwl(0 0 'change + 2 * frame' 0 'change + 2 * frame + edge' 0.70
+ 'change + 3 * frame' 0.70 'change + 3 * frame + edge' -0.70
+ 'change + 4 * frame' -0.70 'change + 4 * frame + edge' 0.22
+ 'change + 5 * frame' 0.22 'change + 5 * frame + edge' -0.22
+ 'change + 6 * frame' -0.22 'change + 6 * frame + edge' 0.17
+ 'change + 7 * frame' 0.17 'change + 7 * frame + edge' 0.001)
vinp inp_source 0 0.8
vinn inn_source 0 0.8
einp inp_drive inp_source input_source 0 0.5
einn inn_drive inn_source input_source 0 -0.5
xrinp inp_drive vinp sky130_fd_pr__res_generic_po w=0.5 l=10
xrinn inn_drive vinn sky130_fd_pr__res_generic_po w=0.5 l=10

.include benches/references.spice

xrforce force 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

xdut vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn vdd 0 swecyc_adc

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(xdut.p1) v(xdut.p2)
tran 0.5n 46u 0 5n
let residue = v(xdut.outp) - v(xdut.outn)
let period = 833.333e-9
let lead = 50e-9
let frame = 2 * period + 4e-6
let worst = 0
let frame_index = 1
while frame_index <= 6
  * case n is frame n + 1; its cycle 1 starts one period into the frame
  let cycle_one = lead + (frame_index + 1) * frame + 0.75 * period
  let long_hold = cycle_one + 1u
  meas tran hold_start when v(xdut.p1)=0.9 rise=1 td=$&cycle_one
  meas tran amplify_start when v(xdut.p2)=0.9 rise=1 td=$&long_hold
  let hold_at = hold_start + 330n
  * final values about 100 ns before each long phase ends, clear of the next edge
  let hold_end = hold_start + 1.9u
  let amplify_at = amplify_start + 330n
  let amplify_end = amplify_start + 1.9u
  meas tran hold_early find residue at=$&hold_at
  meas tran hold_final find residue at=$&hold_end
  meas tran amplify_early find residue at=$&amplify_at
  meas tran amplify_final find residue at=$&amplify_end
  let hold_error = abs(hold_early - hold_final) * 1000
  let amplify_error = abs(amplify_early - amplify_final) * 1000
  echo "case $&frame_index held $&hold_final V error $&hold_error mV, amplified $&amplify_final V error $&amplify_error mV"
  if hold_error > worst
    let worst = hold_error
  end
  if amplify_error > worst
    let worst = amplify_error
  end
  let frame_index = frame_index + 1
end
echo "error_mv = $&worst"
.endc
.end
