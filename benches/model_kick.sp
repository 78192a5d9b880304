model block parameters: the OTA input that the comparators' strobe leaves for the amplify phase
.include spice/swecyc_adc.spice

.param period = 833.333n
.param half = {period / 2}
.param edge = 1n
.param lead = 50n

* load held high: every p2 samples the input on Ch and every p1 holds it, so each
* cycle gives one held level. The comparators strobe as p1e falls and kick the
* OTA outputs while the hold loop is closed through Ch until p1 falls; the OTA
* input node then carries the loop's answer to the kick into the amplify phase
vclock clock_source 0 pulse(0 {vdd} lead edge edge 'half - edge' period)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
vload load_source 0 pwl(0 0 'lead + edge' 0 'lead + 2 * edge' {vdd})
xrload load_source load sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce force 0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

* the first warmup cycles hold zero, as the output common mode settles from the supply
* ramp in about 9 us at ss (1.2 us time constant; the comparators decide on it); the
* model bench sets 5 at tt (design review, Convergence). Cycle warmup + k holds level
* k, which changes 200 ns before the p2 that loads it
.param warmup = 11
.csparam warmup_cycles = {warmup}
.param change = {lead + warmup * period - 200n}
vinput input_source 0 pwl(0 0 change 0 'change + edge' 0
+ 'change + period' 0 'change + period + edge' -0.10
+ 'change + 2 * period' -0.10 'change + 2 * period + edge' 0.10
+ 'change + 3 * period' 0.10 'change + 3 * period + edge' -0.25
+ 'change + 4 * period' -0.25 'change + 4 * period + edge' 0.25
+ 'change + 5 * period' 0.25 'change + 5 * period + edge' -0.40
+ 'change + 6 * period' -0.40 'change + 6 * period + edge' 0.40
+ 'change + 7 * period' 0.40 'change + 7 * period + edge' -0.55
+ 'change + 8 * period' -0.55 'change + 8 * period + edge' 0.55
+ 'change + 9 * period' 0.55 'change + 9 * period + edge' -0.70
+ 'change + 10 * period' -0.70 'change + 10 * period + edge' 0.70)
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
set record = kick.record
* tolerance from a convergence run: at the default trtol of 7 the steps read up to
* 0.78 mV off the converged ones at ff_cold
option trtol=1
* KLU solves the same matrices as the default solver in 14 % less CPU here
option klu
save v(xdut.outp) v(xdut.outn) v(xdut.amp_inp) v(xdut.amp_inn) v(xdut.p1) v(dp) v(dn) v(vdd)
let period = 833.333e-9
let lead = 50e-9
let stop = lead + (warmup_cycles + 10) * period + 550n
tran 0.5n $&stop 0 5n
let output = v(xdut.outp) - v(xdut.outn)
let input = v(xdut.amp_inp) - v(xdut.amp_inn)
echo "kick_levels 11" > $record
let level = 0
while level < 11
  let cycle_start = lead + (level + warmup_cycles) * period
  meas tran p1_fall when v(xdut.p1)=0.9 fall=1 td=$&cycle_start
  let decided_at = p1_fall + 30n
  let before_at = p1_fall - 8n
  let carried_at = p1_fall + 1n
  meas tran held_value find output at=$&before_at
  meas tran before_value find input at=$&before_at
  meas tran carried_value find input at=$&carried_at
  meas tran dp_level find v(dp) at=$&decided_at
  meas tran dn_level find v(dn) at=$&decided_at
  echo "kick_held_$&level $&held_value" >> $record
  echo "kick_before_$&level $&before_value" >> $record
  echo "kick_carried_$&level $&carried_value" >> $record
  echo "kick_dp_$&level $&dp_level" >> $record
  echo "kick_dn_$&level $&dn_level" >> $record
  let level = level + 1
end
let last = length(v(vdd)) - 1
let value = v(vdd)[last]
echo "kick_vdd $&value" >> $record
echo "complete_kick 1" >> $record
.endc
.end
