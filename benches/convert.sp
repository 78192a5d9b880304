calibration with eight DC conversions during the radix search, on transistors
.include benches/converter.spice

* truncation tolerance 1, which overrides the configuration's xtrtol: at 7 the
* calibrated x sat 2.8e-4 from its value at 1, and gear integration moved it by
* 1.4e-4 from the converged run (design review, Convergence)
.option trtol=1

* calibration at +Vref/4 from the start; cal_start is first seen at edge 21, so
* the forced frames start at edge 25 and cal_done rises at edge 143
vstart start_source 0 pwl(0 0 'lead + 20.5 * period' 0 'lead + 20.5 * period + edge' {vdd})
xrstart start_source cal_start sky130_fd_pr__res_generic_po w=0.5 l=10

* seventeen levels (frames at edges 69 to 261), the radix search ending during them; the
* frames from edge 141 on give codes rebuilt with the calibrated weights, which are
* checked against the codes rebuilt from their trits. Each level starts six clocks
* before its frame's load and ends six after. The last seven convert +0.50 V and
* -0.50 V before and right after an input beyond full scale, with zero between.
.param change = {lead + 64 * period}
.param step = {12 * period}
vinput input_source 0 pwl(0 0.175 change 0.175 'change + edge' -0.6125
+ 'change + step' -0.6125 'change + step + edge' -0.4375
+ 'change + 2 * step' -0.4375 'change + 2 * step + edge' -0.2625
+ 'change + 3 * step' -0.2625 'change + 3 * step + edge' -0.0875
+ 'change + 4 * step' -0.0875 'change + 4 * step + edge' 0.0875
+ 'change + 5 * step' 0.0875 'change + 5 * step + edge' 0.2625
+ 'change + 6 * step' 0.2625 'change + 6 * step + edge' 0.4375
+ 'change + 7 * step' 0.4375 'change + 7 * step + edge' 0.6125
+ 'change + 8 * step' 0.6125 'change + 8 * step + edge' 0.70
+ 'change + 9 * step' 0.70 'change + 9 * step + edge' 0
+ 'change + 10 * step' 0 'change + 10 * step + edge' 0.50
+ 'change + 11 * step' 0.50 'change + 11 * step + edge' 0.95
+ 'change + 12 * step' 0.95 'change + 12 * step + edge' 0.50
+ 'change + 13 * step' 0.50 'change + 13 * step + edge' 0
+ 'change + 14 * step' 0 'change + 14 * step + edge' -0.50
+ 'change + 15 * step' -0.50 'change + 15 * step + edge' -0.95
+ 'change + 16 * step' -0.95 'change + 16 * step + edge' -0.50)

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/swecyc_logic.vvp" swecyc_logic.vvp
save v(vdd) v(xdut.outp) v(xdut.outn) v(dp) v(dn) v(force) v(force_up) i(vvdd) i(vvrefp) i(vvcm) i(vvrefn)
tran 1n 230.1u 0 5n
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

* power over the first ten levels' frames, edges 65 to 185
let power_from = lead + 65 * period
let power_to = lead + 185 * period
meas tran supply_avg avg i(vvdd) from=$&power_from to=$&power_to
meas tran vrefp_avg avg i(vvrefp) from=$&power_from to=$&power_to
meas tran vcm_avg avg i(vvcm) from=$&power_from to=$&power_to
meas tran vrefn_avg avg i(vvrefn) from=$&power_from to=$&power_to
let supply_current = -supply_avg
let vrefp_delivered = -vrefp_avg
let vcm_delivered = -vcm_avg
let vrefn_delivered = -vrefn_avg

echo "vdd $&vdd_level" > convert.record
echo "bias_current 10e-6" >> convert.record
echo "supply_current $&supply_current" >> convert.record
echo "reference vrefp 1.15 $&vrefp_delivered" >> convert.record
echo "reference vcm 0.80 $&vcm_delivered" >> convert.record
echo "reference vrefn 0.45 $&vrefn_delivered" >> convert.record
echo "r1_zero $&r1_zero" >> convert.record
echo "r2_zero $&r2_zero" >> convert.record
echo "dp2_zero $&dp2_zero" >> convert.record
echo "dn2_zero $&dn2_zero" >> convert.record
echo "r1_up $&r1_up" >> convert.record
echo "r2_up $&r2_up" >> convert.record
echo "dp2_up $&dp2_up" >> convert.record
echo "dn2_up $&dn2_up" >> convert.record

* level windows, clock edges 64 + 12 (k - 1) to 76 + 12 (k - 1)
let levels = vector(17)
let levels[0] = -0.6125
let levels[1] = -0.4375
let levels[2] = -0.2625
let levels[3] = -0.0875
let levels[4] = 0.0875
let levels[5] = 0.2625
let levels[6] = 0.4375
let levels[7] = 0.6125
let levels[8] = 0.70
let levels[9] = 0
let levels[10] = 0.50
let levels[11] = 0.95
let levels[12] = 0.50
let levels[13] = 0
let levels[14] = -0.50
let levels[15] = -0.95
let levels[16] = -0.50
let index = 0
while index < 17
  let number = index + 1
  let level_from = lead + (64 + 12 * index) * period + 2n
  let level_to = level_from + 12 * period
  let value = levels[index]
  echo "level $&number $&level_from $&level_to $&value" >> convert.record
  * the input as held in p1 of the frame's cycle 1
  let held_at = lead + (71 + 12 * index) * period + half - 15n
  meas tran held find residue at=$&held_at
  echo "held $&number $&held" >> convert.record
  * its first residue r(1), held in p1 of cycle 2
  let first_at = held_at + period
  meas tran first find residue at=$&first_at
  echo "first $&number $&first" >> convert.record
  let index = index + 1
end

eprvcd clk_d dp_d dn_d load_d code_valid_d cal_done_d cal_error_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d
+ radix0_d radix1_d radix2_d radix3_d radix4_d radix5_d radix6_d radix7_d radix8_d
+ radix9_d radix10_d radix11_d radix12_d radix13_d radix14_d radix15_d radix16_d radix17_d > convert.vcd
.endc
.end
