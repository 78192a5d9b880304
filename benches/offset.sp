input-referred offset of the converter, one mismatch sample
.include spice/swecyc_adc.spice

.param period = 833.333n
.param half = {period / 2}
.param edge = 1n
.param lead = 50n
.param frame = {3 * period}

* three-cycle frames: cycle 0 loads, cycle 1 holds r(0) and amplifies with d(1) forced to 0, cycle 2 holds r(1)
vclock clock_source 0 pulse(0 {vdd} lead edge edge 'half - edge' period)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
vload load_source 0 pwl(0 0 'lead + edge' 0 'lead + 2 * edge' {vdd}
+ 'lead + period + edge' {vdd} 'lead + period + 2 * edge' 0 frame 0 r=0)
xrload load_source load sky130_fd_pr__res_generic_po w=0.5 l=10
vforce force_source 0 pwl(0 0 'lead + period + edge' 0 'lead + period + 2 * edge' {vdd}
+ 'lead + 2 * period + edge' {vdd} 'lead + 2 * period + 2 * edge' 0 frame 0 r=0)
xrforce force_source force sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up 0 sky130_fd_pr__res_generic_po w=0.5 l=10

* frames 0 to 2 warm up at zero, frame 3 converts zero, frame 4 a 100 mV step for the gain
.param change = {lead - 200n}
vinput input_source 0 pwl(0 0 'change + 4 * frame' 0 'change + 4 * frame + edge' 0.1)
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
* KLU solves the same matrices as the default solver in 19 % less CPU here
option klu
save v(xdut.outp) v(xdut.outn) v(vinp) v(vinn) v(xdut.p1)
tran 0.5n 12.6u 0 5n
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
* frame 3 starts at lead + 9 period; count edges from its cycle 0 p2, since a
* start-up glitch on p1 can add an edge during the supply ramp
let period = 833.333e-9
let lead = 50e-9
let zero_frame = lead + 9.75 * period
let step_frame = lead + 12.75 * period
meas tran zero_load when v(xdut.p1)=0.9 rise=1 td=$&zero_frame
meas tran step_load when v(xdut.p1)=0.9 rise=1 td=$&step_frame
* r(0) late in p1 of cycle 1, r(1) late in p1 of cycle 2
meas tran held_end when v(xdut.p1)=0.9 fall=1 td=$&zero_load
let held_at = held_end - 20n
let zero_hold = zero_load + 0.75 * period
let step_hold = step_load + 0.75 * period
meas tran zero_end when v(xdut.p1)=0.9 fall=1 td=$&zero_hold
meas tran step_end when v(xdut.p1)=0.9 fall=1 td=$&step_hold
let zero_at = zero_end - 20n
let step_at = step_end - 20n
meas tran held_zero find residue at=$&held_at
meas tran residue_zero find residue at=$&zero_at
meas tran residue_step find residue at=$&step_at
meas tran input_zero find input at=$&zero_load
meas tran input_step find input at=$&step_load
echo "held_zero $&held_zero" > offset.record
echo "residue_zero $&residue_zero" >> offset.record
echo "residue_step $&residue_step" >> offset.record
echo "input_zero $&input_zero" >> offset.record
echo "input_step $&input_step" >> offset.record
.endc
.end
