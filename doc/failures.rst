Design failures
===============

Each entry gives what failed, its cause, its fix and the run that showed it.

Comparator threshold shrank by a tenth
--------------------------------------

The +Vref/4 threshold came out at 157 mV and the -Vref/4 one at -162 mV at ss.
When the strobe rises, the tail node drops and couples through the threshold
pair's gates onto the ladder taps, which sit at about 82 kOhm with a few fF.
Each tap now carries a 1 pF MIM capacitor. Shown by the comparator bench at ss.

Comparator reset kickback was sampled by Ch
-------------------------------------------

The strobe fell 0.2 to 0.45 ns after clk rose, 1.3 to 3.5 ns before p2e, so
the input pair's channel charge kicked the OTA outputs (11 mV differential at
0.6 V input with a 4/1 pair, not linear in the input) while Ch still sampled
them. The pair was cut to 2/0.5 (2.8 mV), and the strobe now falls when p2
falls, after Ch has sampled. Shown by a kickback run at tt and the comparator
bench's mismatch samples.

Thin non-overlap at ff_cold
---------------------------

The first clock generator left 2.28 ns between phases at ff_cold against the
2 ns floor. A larger MIM load on the gap delay gives 2.4 ns. Shown by the
clkgen bench at ff_cold.

Sequencer image path lowercased
-------------------------------

ngspice lowercases the ``sim_args`` of d_cosim, so a path to the Icarus image
with capital letters was not found, and the run hung without an error. The
convert and calibrate decks now link the image into their own run folder
under a lower-case name before the transient. Shown by a d_cosim run from a
folder named with capitals.

Offset bench counted a start-up edge
------------------------------------

In 12 of 20 mismatch samples the offset bench read a loop gain of 1.0. The
clock generator can give a p1 pulse during the supply ramp, so counting p1
edges from zero picked the wrong cycle. The bench now counts edges from a
time inside the frame it measures. Shown by the offset bench at tt, 20
samples.

Convert run three times too slow
--------------------------------

The first calibrate run took 9 s of CPU time for each microsecond simulated,
so the 260 us convert run would have taken 40 minutes. The d_cosim bridges cut
ngspice's truncation tolerance from 7 to 1, and the configuration also set
reltol to 1e-4. Restoring both defaults (xtrtol=7) brought a 5 us stretch from
46 s to 11 s, and the calibrated radix still agreed with the residues within
3e-6. Shown by the calibrate bench at tt.

Sequencer counted extra clock edges
-----------------------------------

At ff and ss_hot some frames were eleven clocks long, and the codes were off
by up to 128. The clock's analog-to-digital bridge had a 20 mV band between
its thresholds, inside which it passes the unknown state X. When a time point
fell inside the band, the sequencer saw 0 to X and X to 1 as two rising edges.
The bridges now have one threshold at vdd/2. Shown by the convert bench at ff
and ss_hot (73.6 and 111 LSB from the line before the fix).

Settle bench read its final value after the phase
-------------------------------------------------

The settle bench first read 0.548 mV at ss_hot for a d = -1 amplify step. Its
final value was taken 1.99 us after p2 rose, but the long phase ends 2 us after
the clock edge and p2 rises 15 ns after it, so the reading fell past the end of
p2. The true error at 330 ns was 0.008 mV. Final values are now read 1.9 us
into each long phase. Shown by the settle bench at ss_hot.

Comparator kick carried into the amplify phase
----------------------------------------------

With the sequencer's outputs 2 ns late, the forced d(1) = 0 conversion at ss
gave r(1) 3 mV low and moved the radix from 2.0012 to 1.9928. The input
+Vref/4 lies on the comparator's threshold, and the two runs resolved the
comparator differently. Its decision kicks the OTA outputs 1.5 ns after p1e
falls, while the hold loop is still closed through Ch until p1 falls, so the
OTA input node was left 2.5 mV off (against -0.45 mV in the other run), and
that charge joins X in p2. Shown by ``make review-timing`` and a probe run of
the same deck at ss.

First attempt, reverted: the switch from ha to the OTA input opened on p1e,
with the X reset. The 2 ns run then moved r(1) by 0.23 mV and the radix by
0.0014, and the radix from calibrations at +155, +175 and +195 mV spread by
1.5e-4 in x instead of 5.4e-4. But the hold error of the settle bench at
ff_cold rose to 0.510 mV against the 0.5 mV limit, and the start-up error at tt
from 4.2 to 18.8 mV (signoff run in a fresh clone). The cause of that rise is
not known yet, so the switch is back on p1 and the review's targets stand in
the pending list.

Common-mode replica off by its mirror error
-------------------------------------------

The first start-up run at tt settled the output common mode 10 mV off vcm.
Devices of different widths fall in different model bins, so the tail carried
42.7 uA instead of 40 and the vbcm replica was 2 uA off. Every mirror now uses
equal finger widths, and the replica is a half-current copy of one folded
branch. Shown by the startup bench at tt (4.4 mV after the fix).

Replica tail voltage far from the real tail
-------------------------------------------

The replica's tail device sat at 1.6 V against 0.44 V in the real tail, a
1.2 uA error worth about 4 mV of common mode. A low-threshold device biased
from the NMOS cascode bias now holds the replica's tail near the real one.
Shown by an OTA operating-point run at every corner.

OTA offset above its aim
------------------------

The first sizing (input pair 40/1, top sources and sinks at L = 2) gave
1.14 mV of input offset sigma over 20 mismatch seeds, where 0.8 mV was the
aim. A pair's mismatch is root 2 times one device's, which the first estimate
missed. The pair went to 64/1 and the top sources and sinks to L = 4, giving
0.72 mV, and the common-mode loop's crossing fell from 9.7 to 4.3 MHz with
89 degrees left. Shown by 20 tt_mm seeds of the OTA alone.

Loop bench stalled and floated
------------------------------

The loop bench's search for the operating point first used secant steps,
which stalled ngspice for over 12 minutes, and keeping its bounds in text
variables kept six digits, which left 3 mV of common-mode error at ff. It now
bisects with its bounds in vectors. The amplify copy's control latches are
bistable at DC and settled at random at ss_hot, so their storage nodes are now
held at load = force = force_up = 0 by sources that carry under 20 nA, and the
bench checks the latch levels before it prints. Shown by the loop bench at
ss_hot.

Sequencer arithmetic did not synthesise in time
-----------------------------------------------

Yosys ``synth`` without ``-booth`` was still in ABC after 15 minutes on the
two chained multipliers of the radix search; with ``-booth`` it finished in
19 s with 10,286 generic cells and 565 flops. The stock flow wraps operators
with booth, which is what the flow script must keep. Shown by a Yosys run of
the sequencer alone.

Icarus reported unknown outputs that were known
-----------------------------------------------

In Icarus 13.0, ``$isunknown`` of a concatenation that holds port-driven nets
returned 1 on 57,578 clock edges where every output was known. A check of the
reduction XOR against ``1'bx``, or of each output alone, gives the right
answer; the reset test must be written that way. Shown by the sequencer's
scratch testbench and a ten-line reproduction.

Generated devices placed off their grid
---------------------------------------

The first core layout placed each transistor by the centre of its bounding
box. A generated pfet's box includes its nwell, which is not centred on the
device, so the source and drain strips landed beside their contacts and Magic
reported met1.2 errors. Devices are now placed by the generated cell's own
bounding box. Shown by the Magic DRC of the first ``make layout``.

Via stacks without metal enclosures
-----------------------------------

The script first drew each via with metal only over the cut, which gave about
3,100 Magic errors (via.5a, met2.5, via2.4a, met3.4), and the m3 of each via2
to via3 stack stayed under the 0.24 um2 minimum area (met3.6, 200 errors).
Every contact now carries a metal pad and every stacked m3 piece is 0.7 um
square. Shown by the Magic DRC of ``make layout``.

Wide pfet fingers far from a tap
--------------------------------

With taps only in the guard rings, the 60 um fingers of the top current
sources lay more than 15 um from an n-tap (LU.3, 29 errors). Tap columns now
stand between neighbouring devices in both rows. Shown by the Magic DRC of
``make layout``.

Loop phase read a turn off on the extracted core
------------------------------------------------

On the extracted core the loop bench printed a 446.7 degree margin in
amplify. The unwrapped phase starts at 10 kHz, where the 3 MOhm holds leave
the loop gain near +/-180 degrees, and the extra parasitic phase there moved
the unwrapping onto the next turn (266.7 degrees at the crossing instead of
-93.3). Each phase is now brought to the turn on which it lies within 180
degrees of -90 a decade below its crossing. Shown by the loop bench at tt on
the extracted core.

Clock beside the CMFB's floating plate in the drawn core
--------------------------------------------------------

The first core layout ran every OTA and CMFB net as a 0.4 um metal-2 track at
a 1 um pitch in one channel, with p1b beside the refresh capacitor plate topp
for about 340 um. Extraction gave 16.1 fF from p1b to topp against 0.9 fF to
topn, so each cycle moved about 29 fC onto the common-mode loop, and the
startup bench on the extracted core settled the output common mode 65.7 mV
from vcm at tt (4.2 mV on the schematic). The clocks now run along the device
rows behind a supply and a vss shield, every floating or high-impedance track
lies between quiet ones, and each differential pair sits mirrored about one
net. The largest clock coupling to a floating node is 0.56 fF, and the startup
error on the extracted core is 2.80 mV at tt and 1.57 mV at ss. Shown by the
startup bench at tt on the extracted core, before and after.

Offset bench counted the held input twice
-----------------------------------------

The offset bench reported r(1)/(G - 1), which is 2 e0 + e/(G - 1) for a held
input error e0 and a per-cycle error e. Mismatch sample 1 read -7.20 LSB while
convert turned zero into code 506 for the same seed. The bench now reads the
held zero input r(0) late in p1 of cycle 1 and reports (r(1) - r(0))/(G - 1);
sample 1 reads -5.62 LSB. Shown by the offset bench at tt, 20 samples.

Offset spread from the OTA's input offset
-----------------------------------------

On the corrected formula the 20 samples had a sigma of 3.24 LSB (3 sigma 9.72
against 8). Scratch copies of each sample that removed one source at a time,
with the same draws, gave the parts: the OTA's own input offset times about
4.5 (fitted slope 4.48) carried 3.25 LSB of sigma, switch injection 0.24 and
the comparators' kick 0.02. Within the OTA the input pair gave 0.77 mV, the top
sources 0.37 mV and the sinks 0.29 mV over these seeds, which are a high draw
(seeds 21 to 60 give 0.67 mV). The input pair went from 64/1 to 96/1 and the
top sources and sinks from L = 4 to 6, which gave a sigma of 2.53 LSB (3 sigma
bounds -7.83 to 7.36) on the schematic, with 61.4 mV of headroom left at ss,
and phase margins 3 to 6 degrees lower. A pair of 104/1 gave 2.47 LSB; top
sources at L = 8 left 45.1 mV of headroom at ss. Shown by the offset bench at
tt, 20 samples, on copies of the OTA.

Hand-run copies of a sample drew other mismatch
-----------------------------------------------

A copy of a mismatch sample's deck run by hand read -4.48 LSB for seed 1
where the bench read -5.62. The sign-off run places an ``.spiceinit`` with
``ngbehavior=hsa`` beside each deck, and without it ngspice draws the kit's
mismatch differently. A scratch copy must keep that file beside it. Shown by a
scratch copy of the offset bench, sample 1.

Strobed decisions stepped over at the default truncation tolerance
------------------------------------------------------------------

The second attempt at the decision kick moved the strobe to a fixed delay
after p1 rises: a kit poly resistor of 118 kOhm charges a 0.6 pF MIM capacitor
into an inverter with L = 1 devices, and a three-input NAND of clk, p2b and the
delayed p1 gives a strobe 28 to 53 ns after p1 over the corners and crossings,
held across the p1-to-p2 gap. In the converter's transient at ss, 17 of 45
decisions came out wrong. With trtol at 7 and a 5 ns step limit, ngspice
crossed the strobe edge and the whole latch decision in one step, because no
source edge lies near it; the old strobe fired 1.5 to 3.5 ns after a clock
edge, where the steps are still small. A 100 fF load on the strobe, chgtol of
1e-16, trtol of 3 and a 1 ns step limit left 18, 15, 6 and 1 wrong decisions;
only trtol at 1 left none, at about 2.5 times the CPU time (convert 32 to 34
minutes a corner against the 20-minute budget). With trtol at 1 the radix at
ss moved by 1.9e-5 between sequencer delays of 0 and 2 ns (2.1e-3 before), but
at ff_cold by 3.8e-4, and by 1.8e-4 to 4.0e-4 between calibration inputs of
+155 and +175 mV at tt. The clock generator keeps the strobe as p1e falls
until a cheaper way to hold the step at the strobe is found. Shown by a probe
run of the converter at ss and the review's timing runs on a scratch
configuration.

Comparator decision test voided mismatch samples
------------------------------------------------

The comparator bench tested its decision time with 10 mV of overdrive around
the nominal +/-175 mV, and in 11 of 20 mismatch samples the comparator never
toggled, which voided the runs. The bench now finds each threshold first and
centres the decision test on it. Shown by the comparator bench over 20
samples at tt.

Longer OTA sources ran out of headroom at ff
--------------------------------------------

The first resize for offset put the top sources and the sinks at L = 6. The
sinks then kept only 36 mV above saturation at ff and the top sources 49 mV at
ff_cold, against 50 mV, because a longer channel at the same current needs a
larger vdsat while the cascode biases stay put. The sinks now take their area
from width (60/4, lower vdsat) and the top sources and their bias devices take
L = 5, which leaves 58.5 mV at ff_cold. Shown by the headroom configuration of
a fresh-clone run and by ota_op at the five corners.

Radix check read the simulator's integration error
--------------------------------------------------

On the extracted core the calibrated x sat 3.6e-4 (tt) to 4.5e-4 (ff_cold)
from 1/G of normal conversions. A straight-line fit of the ten levels' r(1)
against their held inputs, with one reference step a trit value, left
residuals of 0.1 to 1 mV at the project's truncation tolerance of 7 (chord
gains from 1.999 to 2.029 at ff), while the forced step matched the fitted
reference step within 0.1 mV. At trtol 1 the residuals fell under 0.08 mV and
radix_error read 6.9e-5 at tt, but convert took 1601 s of one thread against
729 s at trtol 7 (runs made under different loads). Three attempts at a
cheaper accuracy: chgtol 1e-16 at trtol 7 met it at tt (1.1e-4) but took
1332 s; trtol 1 with a 10 ns or a 20 ns step limit missed (2.7e-4 and
2.5e-4, 1248 s and 1299 s). None fits the CPU budget, so CI keeps trtol 7 and both radix rows
stay in the pending list. Shown by convert at tt on scratch configurations,
with other runs sharing the machine.

Strobe inhibit in the forced cycle
----------------------------------

The third attempt at the decision kick kept the strobe as p1e falls and held
it low through each forced cycle, so that the comparator sitting on its
threshold at the calibration input makes no decision to kick with. Taken from
the sequencer's force directly, the inhibit ended at the clk edge, while p2
ends 8 ns later at ss: the comparators fired before p2e fell, Ch sampled their
kick, both forced residues moved by 1 mV in opposite directions, and x missed
1/G by 1.5e-3. Taken from the switches' p1 latch instead, the forced residues
no longer carried a kick, but r(1) of the forced +1 conversion still moved by
0.5 mV between sequencer delays of 0 and 2 ns at ss, and x by 3.5e-4 (trtol
1). Reverted. Shown by convert at ss at both delays on scratch
configurations.

Early strobe guarded by simulator breakpoints
---------------------------------------------

The fourth attempt at the decision kick took the strobe 28 to 53 ns after p1
rises again and kept ngspice's steps short at it from the bench alone:
adc_bridge instances read the clock generator's delay ramp, and XSPICE square
sources post temporary breakpoints (1 ns steps from the ramp's quarter level,
0.25 ns from the delay inverter's fall to 2 ns after the strobe). Every
strobed decision of a 45-decision probe came out right at trtol 7 (22 wrong
at ss without the guard). The radix at ss was the same code at sequencer
delays of 0 and 2 ns, but at ff_cold x moved by 2.1e-4 and at tt by 2.4e-4
over calibration inputs of +155, +175 and +195 mV (x = 0.49909, 0.49884,
0.49907), against the review's 1e-4, and convert took 16 to 24 % more CPU
(ff_cold 22.9 minutes, over the 20-minute budget). A strobe from gates alone, 1.4 to 4.8 ns after p1, found
the held residue up to 503 mV from its final value: when p1 begins, Cs and Cf
take the OTA output and the OTA slews back, 52 mV off at 20 ns and 3 mV at
40 ns at ss. Not adopted; the strobe stays as p1e falls. Shown by probe decks
of the converter at ss, tt and ff_cold and by convert at ss and ff_cold at
both delays and calibrate at tt at the three inputs, on scratch
configurations.

Model lost the held input's coupling to the output
--------------------------------------------------

The first model took the held input as the input itself, and its held r(0)
came out 0.8 % above the transistors' at every level (5.7 mV at 0.69 V). The
plate of Ch that faces the OTA input couples 8.2 fF to Cf's bottom plate, which
carries the output, and while Ch loads the input the output is shorted, so
that part of Ch samples zero instead of the input. The block benches now read
each plate's couplings to the nets that carry the output apart (X's to Ch's
far plate and to the output join Cf, 4.0 fF), and the model loads
(Ch - Ch_out) v_in / Ch. Shown by the model's transfer bench at tt and an AC
probe of the core's capacitances.

A planted tap fault did not move the model
------------------------------------------

The first planted circuit fault for the model joined the comparators'
threshold pair to the ladder one unit from each end (0.525 V of reference
difference instead of 0.175 V). The StrongARM's second pair compresses so
large a difference: the thresholds moved only to +/-226 mV, inside the 1.5-bit
redundancy, and the model's SNDR stayed at 59.8 dB at tt. The fault kept is
one that moves the model's capacitor ratio (flip-around units written into
the sampling group of the layout's plan): the calibration then ends at an edge
of its range, x = 0.5 is kept, and the model's SNDR falls to 9.8 dB. Shown by
the model bench at tt and ff on a patched copy.

Model missed the transistor residue transfer
--------------------------------------------

The model's held r(1) of nine inputs misses the transistors' by up to
4.05 mV at ff_cold (at -0.69 V), 2.17 mV at ff, 2.06 mV at ss, 1.63 mV at
ss_hot and 1.44 mV at tt, against the 1.5 mV row. Three attempts, none kept:

- The transfer bench at a truncation tolerance of 1 instead of 7 moved the
  transistors' r(1) at -0.69 V by up to 2.9 mV (tt) and left the worst at
  3.29 mV (ss, at -0.69 V; 1.45 to 1.98 mV at the other corners), for 1.7
  times the CPU. The largest residue carries the simulator's integration
  error, as the radix rows found.
- Held values taken as means over the last 100 ns of the hold instead of
  single points moved by under 0.05 mV: the error is a lasting charge error
  of the switching events, not noise.
- At trtol 1 the misses split by the trit: about +1 mV for d = -1 and -1 mV
  for d = +1. With d(1) forced to +1 at every level the miss stayed near
  -0.3 to -1.0 mV whatever the comparators decided, so it follows the
  reference step that Cs applies and not the comparators' kick (their
  kick charge is 3.4 fC a trit at tt). The model's step, Cs/Cf times the
  delivered Vref over the closed loop, is about 0.5 mV (0.07 %) larger than
  the transistors'; its cause was not found.

Row ``model_match`` stays pending. Shown by the model bench at the five
corners and scratch transfer benches at trtol 1, with means, and with d(1)
forced, at tt and ff_cold.

Column logic over its area budget
---------------------------------

The first split sequencer came out of the stock flow at 40,739 um2 of core
against the 40,000 um2 budget, and synthesis had removed its x^13 register,
which nothing reads until 13-trit frames exist; kept, it would have added
about 1,500 um2. The rings' enable multiplexers and reset flip-flops made a
quarter of the cells. The weight ring and the accumulator now share a clock
gate enabled on trit slots, the ring of forced-pair sums has a gate of its
own, neither that ring nor the accumulator is reset (both are written before
they are read, and the port shows zero until a sum is valid), and the x^13
register is kept. The same flow then gave 29,954 um2, and 30,830 um2 once the
differences were also streamed through the last forced frame. Shown by
``flow/run.sh swecyc_sequencer`` before and after, 2026-12-21.

Flow pins within spacing of the power stripes
---------------------------------------------

A flow of the sequencer with the calibrator port stalled in detailed routing
at 10 violations through eleven iterations: met3 pins on the die edge (pairs,
delta, delta_valid, load) sat within spacing of VSS where a met4 stripe's via
stack landed at the core's edge, 1 um inside. Both flows now keep 4 um
between core and die edge, which leaves the core area as it was. Shown by
``flow/run.sh swecyc_sequencer`` (stopped), then the same run with the margin,
routed with no violation, 2026-12-21.

Strobe kick carried into the amplify phase
------------------------------------------

On a converged transfer bench (trtol 1, reltol 1e-4, abstol 1e-14, vntol 1e-7,
chgtol 1e-17, 1 ns step) the model's r(1) still missed the transistors' by
+2.12 to -1.90 mV at ff_cold. The miss looked like a reference step 0.1 %
too large and a gain 0.15 to 0.25 % too small, but probes of the Cs plates
showed csp - csn late in p2 within 2 uV of the model's Vref at every level,
so the step that the model applies was right. Probes of the OTA input node
found the cause. The comparators strobe as p1e falls and kick the OTA outputs
by about 8 mV, and the hold loop, still closed through Ch until p1 falls
1.3 ns later, answers. The OTA input node is cut off 2.3 mV from its held
value at -0.69 V (-2.1 mV at +0.69 V, 0.04 mV at zero), and that charge on Cg
joins X in p2, which moves r(1) by Cg/Cf = 1.29 times the step. The step
follows both comparators' decisions and the held value. Fix: a block bench
(``benches/model_kick.sp``) measures the step at eleven held levels of each
corner or sample, and the model carries F(v_hold) + K(v_hold) into the
amplify phase instead of F(v_hold). The worst miss over the five corners is
now 1.04 mV, at ff. Shown by scratch transfer benches with probes at ff_cold
and the model bench at each corner.

Model benches read before the output common mode settled
--------------------------------------------------------

The transfer bench took its first level 3.4 us after the supply ramp, where
the output common mode at ss was still 1.3 V: the switched-capacitor CMFB
settles it with a time constant of 1.2 us, from 1.57 V at 2 us to within
1 mV of vcm at 12 us. The OTA input then sat 0.62 mV from its DC transfer at
-0.69 V, and the comparators of the first kick bench decided -1 and +1 at
-0.10 and +0.10 V. The model missed by 3.16 mV at ss. Fix: both benches warm
up for about 10 us (six frames of the transfer bench, eleven cycles of the
kick bench) before their first level. The miss at ss fell to 0.77 mV. Shown
by a probe of the output common mode in the kick bench at ss and the model
bench at ss.

Settling read the integrator
----------------------------

The settle bench read 0.022 to 0.135 mV (ff_cold) at ngspice's default
trapezoidal rule and truncation tolerance of 7, where a converged run (trtol
1, reltol 1e-4, abstol 1e-14, vntol 1e-7, chgtol 1e-17, 2.5 ns step) reads
0.0006 to 0.0020 mV: the residue_settling figure was mostly integration
error at the switching events. trtol 1 still read 0.098 mV at ff_cold. Gear
integration at trtol 7 reads the converged figures within 0.1 uV at every
corner, for 1.5 times the CPU, and the bench now uses it. Shown by scratch
settle runs at the five corners, 2026-12-21 (design review, Convergence).

Gear integration moved the calibrated radix
-------------------------------------------

After the settle result, convert and calibrate were first set to gear
integration as well, and a fresh-clone CI run was started with them. The
converged convert run at ff_cold then finished: gear had put the calibrated
x 1.45e-4 from it (0.497959 against 0.497814) while trtol 1 came within
4e-6, and at tt gear read 0.4986 against 0.498398. The chord gain of normal
conversions agreed within 1e-4 in all three, so the forced conversions carry
an error of gear's own, which damps the strobe's kick and the force latch's
switching differently. Both decks now run the trapezoidal rule at trtol 1,
and the CI run was stopped and started again. Shown by scratch convert runs
at tt and ff_cold at the three settings, 2026-12-21.

Kick bench refused mismatch samples
-----------------------------------

In the fresh-clone CI run, samples 6, 9 and 29 of model_mismatch gave no
figures: the kick bench's check that the hold had settled held the OTA input
before the strobe within 1 mV of zero, and those samples' own offset put it at
-1.05, -1.07 and +1.13 mV. The kit draws mismatch anew in each deck, so the
kick deck's offset is not the transfer deck's either. The check now takes the
shape of the OTA's DC transfer from the input at each level and holds the
rest to one level, the kick deck's own offset (at most 5 mV), within 0.5 mV;
over the 45 runs of that CI run the levels agreed within 45 uV. The three
records then give a DNL of 0.19, 0.12 and 0.25 LSB with no missing code.
Shown by the fresh-clone CI run of 2026-12-21 and its records read again.

Kick bench read the simulator
-----------------------------

At the default truncation tolerance of 7 the kick bench's steps lay up to
0.78 mV from a converged run at ff_cold, which moved the model's r(1) by
0.98 mV. At trtol 1 they move it by at most 0.067 mV (tt) against the
converged runs, for 94 to 137 s of CPU time a corner instead of 230 to 310 s at
trtol 1 with reltol 1e-4. The comparator bisection at the default tolerance
read both thresholds 4.8 mV inside the converged ones at ff_cold and 5.5 mV at
ff; at trtol 1 and reltol 1e-4 it reads them unchanged at every corner. Shown
by scratch runs of both block benches at the five corners.

Model refused a faulty capacitor plan
-------------------------------------

The planted fault that draws the top row's flip-around units as sampling
units (G near 4) must fail the sndr row, but the model bench gave no figures
at any corner: the model's chord gain, a diagnostic beside the SNDR, went
through the transistor check's radix window (1.5 to 2.5) and refused a loop
gain of 3.98. The fault check failed for it in the project's CI run of
2026-12-21. Fix: the model's chord gain takes the r(1) step over the input
step with no radix window; the window stays on the transistors' chords.
With the fault planted, the model bench at tt now gives an SNDR of 9.8 dB
(scratch run of 2026-12-22).

Kick of a mismatch sample at the default tolerance
--------------------------------------------------

To save CPU in model_mismatch, the kick bench of samples 1 to 6 was run at
trtol 7 and the model's DNL compared with the same samples' kick at trtol 1
and reltol 1e-4 from the CI run of 2026-12-21. The kick steps moved by 1.1 to
1.3 mV, and the DNL by 0.002 to 0.26 LSB (sample 3: 0.144 against 0.409
LSB), over the row's tenth of 0.05 LSB: the errors differ from level to
level and bend the kick within a trit. Taking the kick out altogether moved
the DNL of eight samples by at most 0.015 LSB; over all 40 samples of the
first fresh-clone run of 2026-12-22, with noise off, it moved one sample's
DNL by up to 0.146 LSB, and the nominal tt kick in place of each sample's own
by up to 0.115 LSB. Not taken; the kick bench stays at trtol 1 in every
sample and runs in each. Shown by scratch runs of 2026-12-22.

Tolerance changed after the warm-up
-----------------------------------

To run the warm-up of the model's decks at trtol 7 and only their levels at
trtol 1, the kick bench was stopped after its warm-up, set to trtol 1 and
resumed. Its kick steps came out as a whole run at trtol 7 gives them (the
same to 3 uV at ten levels, 77 uV apart at one) and up to 0.83 mV from a
run at trtol 1: ngspice keeps the tolerance that the transient started
with. Not taken.
Shown by a scratch kick bench at tt, 2026-12-22.

Logic bench cases outran by the faster search
---------------------------------------------

With three multiply-adds a clock in the calibrator, the logic bench failed 27
checks in its case of repeated cal_start pulses: the third pulse, 150 clocks
after the second, now came after ``cal_done`` and began a calibration that the
model's vectors did not hold. Six wait, pulse and reset counts were
shortened so that each case lands in the phase its name gives (20 clocks
for that pulse; the resets in the search and in the weights); no vector value
changed. Shown by ``benches/logic_bench.sh`` on 2026-12-22, then 0 of 61,260
checks failed.

Convert at a 20 ns step limit
-----------------------------

To save CPU, convert at tt was run once with a 20 ns step limit at trtol 1:
45 % less CPU (1,232 s against 2,253 s), but the calibrated x moved by 2.1e-4
(0.498589 against 0.498383) and the line fit by 0.15 LSB, against the radix
rows' tenth of 2e-5. Not taken; the deck keeps 5 ns. Shown by a scratch
convert run of 2026-12-22.

KLU for every deck aborted the noise analysis and slowed some benches
---------------------------------------------------------------------

KLU was first set in the configuration's options, which every deck's header
carries. The model's block bench then stopped in its ``.noise`` analysis
("noise simulation(s) aborted") in both mismatch samples tried, so the model
got no parameters. Set in each transient bench instead, KLU saved CPU in
some and cost it in others, each pair run side by side at tt: the kick bench
80 s against 93 s and offset 42 s against 51 s, but settle (gear
integration) 193 s against 75 s, startup 40 s against 32 s, and the first
25 us of convert, with its d_cosim logic, over 300 s against 140 s; the
model's transfer 304 s against 311 s. KLU is kept only where it saved over a
tenth: offset and the model's kick bench. Shown by ``signoff sim signoff/swecyc.toml model_mismatch --corner
tt --samples 2`` and scratch decks of 2026-12-22.

Kick decks copied out of their run folders drew other mismatch
--------------------------------------------------------------

Scratch copies of the mismatch samples' kick decks, run to compare warm-up
lengths, read kick steps 0.5 to 0.8 mV from the CI run's in the same samples
(samples 32, 34, 36 and 37) although only the solver had changed. The copies
lacked the run folder's ``.spiceinit`` (``ngbehavior=hsa``), without which
the kit's mismatch parameters come out differently. With that file beside
them, at 5 warm-up cycles, the steps came within 0.077 mV of the CI run's over
all 40 samples. A deck run outside its folder takes its ``.spiceinit`` along.
Shown by scratch kick decks of 2026-12-22.

Common-mode feedback wound up by an input beyond full scale
------------------------------------------------------------

After one conversion of +0.95 V, +0.50 V read 765 against 873, frame after
frame, until a small input came, and likewise -0.50 V after -0.95 V (259
against 151). In the overloaded frame the residue saturates the OTA with one
output at 0 V and the other about 80 mV below vdd, so the sensed common mode
sits above vcm (0.86 V at tt), and each p1 refresh moves the CMFB's node,
whose 3.4 pF are mostly the sinks' gates against 0.4 pF of sense capacitors.
That node rose by about 25 mV over the saturated cycles at tt. Once the load
released the loop, the output common mode had to move about 18 times that
error to bring the node back through the sense capacitors: 0.41 V at the end
of the load at tt (0.20 V at ff, 0.72 V at ss) and 0.61 V (0.49 V at ff) at
the first strobe. There the comparators' threshold pairs, at the ladder's
0.80 V, outweigh the residue: the comparator that +/-0.50 V should trip does
not, d(1) = 0, the residue saturates again and the state repeats. The convert
bench missed it because it converted only zero after its overload, and zero
needs d = 0.

Fix: while the latched load is set and p2e is high, swecyc_switches holds both
outputs at vcm and the CMFB's node at vbcm, so every frame starts the
common-mode loop afresh; the drawn core is unchanged. Because vbcm lies about
1 mV from the gate level that the sinks need, the same lever leaves the common
mode 2 to 10 mV below vcm at the first strobe after every load, and each
refresh halves it. The comparators keep their dependence on the input common
mode; the row ``overload_recovery`` now converts +/-0.50 V right
after +/-0.95 V at every corner.

Shown by the convert bench at tt before the fix (108 LSB for both signs;
``signoff sim signoff/swecyc.toml convert --corner tt``, 2026-12-22) and at ff
(108 LSB for the positive pair, in a cut of the bench without the zero between
the pairs), and by scratch decks of swecyc_adc with its sequencer and no
calibration at tt, ss, ss_hot and ff. After the fix the same bench read 0 LSB
at all five corners. The calibration at tt moved with it: the upper
comparator, on its threshold in the forced frames, decided 0 where it had
decided +1, and the strobe's kick moved the calibrated x from 0.498383 to
0.498005 (0.498413 in a converged run; design review, finding 33).

Calibrated x no longer converged at trtol 1
-------------------------------------------

With the common-mode reset at every load, convert at trtol 1 and the same deck
at converged settings (trtol 1, reltol 1e-4, abstol 1e-14, vntol 1e-7, chgtol
1e-17, 2.5 ns step) read the calibrated x 4.1e-4 apart at tt and 2.8e-4 apart
at ff_cold, where before the reset they agreed within 1.5e-5. The normal
conversions still agree (held inputs within 0.05 mV, r(1) within 0.14 mV). The
cause is the forced frames: the held +Vref/4 lies on the upper comparator's
threshold, the reset leaves the common mode a few mV lower at the first
strobe, which moves that threshold, and the way the comparator now resolves,
which the settings tip, sets the strobe's kick (design review, finding 33). At
ff_cold the first forced frame decided 0 at trtol 1 and +1 converged. The line
fit follows x: 0.464 and 0.702 LSB at trtol 1 against 0.310 and 0.000 LSB
converged at tt and ff_cold. No fix: dc_linearity holds by over 2.2 LSB either
way, and the radix rows stay pending with both figures. Shown by converged
convert runs at tt and ff_cold beside the fresh-clone run of 2026-12-22 (the
third that day).
