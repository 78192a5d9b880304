calibration alone on transistors: the forcing sequence and five levels, with the radix searched over the forced trits
.include benches/converter.spice

* truncation tolerance 1, which overrides the configuration's xtrtol: at 7 the
* calibrated x sat 2.8e-4 from its value at 1, and gear integration moved it by
* 1.4e-4 from the converged run (design review, Convergence)
.option trtol=1

* calibration at +Vref/4 from the start; cal_start is first seen at edge 21, so
* the forced frames start at edge 25. The run ends with the five levels, at edge 131,
* long before cal_done (edge 287): the post script searches the forced trits with the
* calibrator's bit-true twin, which convert checks against the calibrator itself
vstart start_source 0 pwl(0 0 'lead + 20.5 * period' 0 'lead + 20.5 * period + edge' {vdd})
xrstart start_source cal_start sky130_fd_pr__res_generic_po w=0.5 l=10

* +Vref/4 through the forced frames; the review's check moves it by 20 mV either way.
* The frames at edges 69 to 117 convert five levels while the radix is searched, so
* the loop gain of normal conversions comes without a longer run.
.param calibration_input = 0.175
.param change = {lead + 64 * period}
.param step = {12 * period}
vinput input_source 0 pwl(0 {calibration_input} change {calibration_input} 'change + edge' -0.6125
+ 'change + step' -0.6125 'change + step + edge' -0.2625
+ 'change + 2 * step' -0.2625 'change + 2 * step + edge' 0
+ 'change + 3 * step' 0 'change + 3 * step + edge' 0.2625
+ 'change + 4 * step' 0.2625 'change + 4 * step + edge' 0.6125
+ 'change + 5 * step' 0.6125 'change + 5 * step + edge' {calibration_input})

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/swecyc_logic.vvp" swecyc_logic.vvp
save v(vdd) v(xdut.outp) v(xdut.outn) v(dp) v(dn) v(force) v(force_up)
tran 1n 110.1u 0 5n
let period = 833.333e-9
let lead = 50e-9
let half = period / 2
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let residue = v(xdut.outp) - v(xdut.outn)

* held residues r(1), r(2) of the two forced conversions, and their d(2)
meas tran forced_zero when v(force)=0.9 rise=1
meas tran forced_up when v(force_up)=0.9 rise=1
let r1_zero_at = forced_zero + period + half - 15n
let r2_zero_at = forced_zero + 2 * period + half - 15n
let d2_zero_at = forced_zero + 2 * period - 20n
let r1_up_at = forced_up + period + half - 15n
let r2_up_at = forced_up + 2 * period + half - 15n
let d2_up_at = forced_up + 2 * period - 20n
meas tran r1_zero find residue at=$&r1_zero_at
meas tran r2_zero find residue at=$&r2_zero_at
meas tran dp2_zero find v(dp) at=$&d2_zero_at
meas tran dn2_zero find v(dn) at=$&d2_zero_at
meas tran r1_up find residue at=$&r1_up_at
meas tran r2_up find residue at=$&r2_up_at
meas tran dp2_up find v(dp) at=$&d2_up_at
meas tran dn2_up find v(dn) at=$&d2_up_at

echo "vdd $&vdd_level" > calibrate.record
echo "r1_zero $&r1_zero" >> calibrate.record
echo "r2_zero $&r2_zero" >> calibrate.record
echo "dp2_zero $&dp2_zero" >> calibrate.record
echo "dn2_zero $&dn2_zero" >> calibrate.record
echo "r1_up $&r1_up" >> calibrate.record
echo "r2_up $&r2_up" >> calibrate.record
echo "dp2_up $&dp2_up" >> calibrate.record
echo "dn2_up $&dn2_up" >> calibrate.record

* level windows, clock edges 63 + 12 (k - 1) to 75 + 12 (k - 1)
let levels = vector(5)
let levels[0] = -0.6125
let levels[1] = -0.2625
let levels[2] = 0
let levels[3] = 0.2625
let levels[4] = 0.6125
let index = 0
while index < 5
  let number = index + 1
  let level_from = lead + (64 + 12 * index) * period + 2n
  let level_to = level_from + 12 * period
  let value = levels[index]
  echo "level $&number $&level_from $&level_to $&value" >> calibrate.record
  * the input as held in p1 of the frame's cycle 1, and r(1) in p1 of cycle 2
  let held_at = lead + (71 + 12 * index) * period + half - 15n
  meas tran held find residue at=$&held_at
  echo "held $&number $&held" >> calibrate.record
  let first_at = held_at + period
  meas tran first find residue at=$&first_at
  echo "first $&number $&first" >> calibrate.record
  let index = index + 1
end

eprvcd clk_d dp_d dn_d load_d > calibrate.vcd
.endc
.end
