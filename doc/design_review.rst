Design review
=============

Two reviews read the specification and the plan before design work. The first
found ten faults, the second three more cases. Each row gives the failing case,
its severity, the fix, and the test or run that covers it. A row that is not
met is named as pending, and stands in the pending list of the sign-off
configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ``load``, ``force`` and ``force_up`` change on the rising clock edge
       that ends p2, while Ch or r(1) is still sampled. Losing the race by
       0.1 ns puts about 85 LSB on the held input.
     - serious
     - Latches in swecyc_switches, transparent only while p1 is high.
     - ``make review-timing``, outside CI: convert at ss and ff_cold with the
       sequencer's output delay at 0 and 2 ns, and calibrate at tt with the
       input 20 mV either side of +Vref/4. Results below; two are open.
   * - 2
     - An offset bench of one load and hold reads a quarter of the
       converter's offset (2.2 LSB where the converter has 8.8 LSB).
     - serious
     - The offset bench loads zero, holds, amplifies with d(1) forced to 0 and
       reports r(1)/(G - 1); the input pair is sized for a converter sigma of
       3 LSB.
     - The offset bench over 20 samples; ``tests/test_offset.py`` checks the
       arithmetic (r(1) = 4 mV at G = 2 gives 2.93 LSB).
   * - 3
     - A switched-capacitor CMFB referred only to vcm settles 66 to 164 mV
       below vcm over the corners.
     - serious
     - swecyc_ota provides ``vbcm`` from a replica of the controlled device;
       the refresh capacitors are charged between vcm and ``vbcm``.
     - The startup bench at every corner; the loop bench's common-mode check.
   * - 4
     - A pfet_01v8 input pair at vcmi = vrefn has under 0.1 V for its tail at
       ss.
     - serious
     - nfet_01v8 input pair at vcmi = vrefp, 50 mV saturation margin on every
       device.
     - The ota_op bench and the ota_headroom row at every corner (79.6 mV
       at ss, 76.3 mV at ss_hot).
   * - 5
     - A 2/0.15 nfet_01v8 passes 0.8 V with 55 kOhm at ss, a 40 ns time
       constant on Cs.
     - serious
     - LVT switches sized for R_on C of at most 4 ns at ss in the 0.6 to
       1.0 V band.
     - The settle bench's d = 0 and near-zero cases; the switches bench and
       the switch_time_constant row (3.22 ns at ss, 3.32 ns at ss_hot).
   * - 6
     - With 125 fF units the noise is 0.34 to 0.42 mV rms at 85 C, leaving the
       57 dB row under 1 dB of margin.
     - serious
     - Cu = 250 fF, gm 370 uS at tt, noise budget 0.30 mV rms.
     - The model's sndr row at every corner with noise from ``.noise``
       (59.17 dB at ff, the worst; estimated noise 0.31 mV rms there);
       ``tests/test_model.py`` injects 0.30 mV rms into an ideal converter
       and finds its 59.49 dB within 0.25 dB.
   * - 7
     - A divider in the radix search needs about 470 clocks against 256.
     - moderate
     - Search x = 1/G by Horner's rule without a divider.
     - logic_bench: ``cal_done`` rises 126 clocks after the last forced
       trit at P = 1, 2, 8 and 15.
   * - 8
     - The convert bench passes with calibration broken (0.66 to 1.8 LSB from
       the line with a wrong radix).
     - moderate
     - convert prints no figure without ``cal_done`` or with ``cal_error``, and
       prints the codes rebuilt with x = 0.5.
     - The convert bench; the planted logic fault (a reversed search) gives
       704 failed checks in logic_bench.
   * - 9
     - The loop bench's operating point floats with the switches on.
     - moderate
     - Kit poly resistors of a few MOhm hold the floating nodes; the bench
       refuses to print when the operating point is off.
     - The loop bench's own check.
   * - 10
     - A convert run of 380 clocks takes 10 to 23 minutes.
     - moderate
     - TMAX in the deck, two multiply-adds a clock in the sequencer.
     - The CPU time of convert at each corner, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - An overloaded conversion leaves up to 155 mV on the OTA input node,
       which is never reset, and the next sample moves by 45 LSB.
     - serious
     - While the latched ``load`` is set, swecyc_switches ties both OTA inputs
       to vcmi and shorts the OTA outputs until p2e falls.
     - The convert bench converts zero after an overloaded input and prints
       ``zero_after_overload_lsb``.
   * - 12
     - The transistor rows pass when calibration returns a wrong radix
       (x = 0.5000 against 0.5025 leaves 0.5 LSB from the line).
     - serious
     - convert measures G from the held residues of the two forced
       conversions and prints no ``inl_lsb`` unless the calibrated x agrees
       with 1/G within 0.0005.
     - The convert bench; ``tests/test_measure.py`` checks the radix
       arithmetic.
   * - 13
     - The meaning of ``dn`` is undefined; a decoder that reads d = dp - dn
       takes a zero residue for -1.
     - moderate
     - Thermometer code, one table for switches, sequencer and model
       (see the table below).
     - The convert bench (a wrong decode fails the line fit);
       ``tests/test_measure.py`` checks the table.

Decision code
-------------

``dp`` comes from the comparator at +Vref/4 and ``dn`` from the same cell with
its references exchanged, so ``dn`` is high when the residue is above -Vref/4.

.. list-table::
   :header-rows: 1

   * - dp
     - dn
     - d
   * - 0
     - 0
     - -1
   * - 0
     - 1
     - 0
   * - 1
     - 1
     - +1
   * - 1
     - 0
     - 0 (sound comparators never give it)

Review runs
-----------

``make review-timing`` on the schematic, 2026-12-20. The sequencer's output
delay is the d_cosim delay: 1 ps stands for 0 ns, because d_cosim refuses zero.

.. list-table::
   :header-rows: 1

   * - Run
     - Held input error
     - Radix G (calibrated, from residues)
     - Line fit
   * - convert, ss, 0 ns
     - 0.28 mV
     - 2.0012, 2.0012
     - 0.00 LSB
   * - convert, ss, 2 ns
     - 0.36 mV
     - 1.9928, 1.9929
     - 1.07 LSB
   * - convert, ff_cold, 0 ns
     - not recorded
     - r(1) of d(1) = +1: -0.34826 V
     - 0.58 LSB
   * - convert, ff_cold, 2 ns
     - not recorded
     - r(1) of d(1) = +1: -0.34707 V
     - 0.43 LSB
   * - calibrate, tt, +155 mV
     -
     - 1.9986, 1.9987
     -
   * - calibrate, tt, +195 mV
     -
     - 1.9980, 1.9980
     -

The held input stays within 0.5 mV of the input at both delays, so the
control latches protect the input sample, and the line fit stays within the
row. The radix does not meet the review's target of 1e-4: the 2 ns delay
moves x by 2.1e-3 at ss, and at tt the calibrated x moves by up to 5.4e-4
between the inputs +155, +175 (x = 0.49997, convert at tt) and +195 mV. Both
stand in the pending list. The comparator strobed in the forced cycle sees
+Vref/4 on its threshold, and its decision kicks the OTA input node through
the hold loop before p1 ends (see Design failures, "Comparator kick carried
into the amplify phase", with one reverted attempt).

Review of the first cut
-----------------------

A third review read the first cut's netlists and its fresh-clone sign-off
run, with mismatch samples of convert at tt and held-out conversions at three
corners. Figures below are from the fresh-clone sign-off run of 2026-12-21 on
the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The comparator's decision kick reaches the OTA input node 1.5 ns
       before p1 falls and is carried into p2. The calibrated x moved by
       2.1e-3 at ss with the sequencer 2 ns late and by 5.4e-4 over
       calibration inputs of +155 to +195 mV at tt.
     - serious
     - Open after four attempts, all reverted (see Design failures): the
       hold switch on p1e raised the ff_cold hold error and the tt start-up
       error; a strobe 28 to 53 ns after p1 rises met the delay target at
       ss (1.9e-5) but not at ff_cold (3.8e-4), and only with the
       truncation tolerance at 1; a strobe held low through the forced
       cycle left x moving by 3.5e-4 at ss; the early strobe with
       simulator breakpoints at the strobe kept the same radix code at ss
       but moved x by 2.1e-4 at ff_cold and by 2.4e-4 over the three
       calibration inputs at tt, for 16 to 24 % more convert CPU.
     - ``make review-timing``; pending rows ``review_sequencer_delay`` and
       ``review_calibration_input``.
   * - 15
     - convert compared the calibrated x with 1/G from the same forced
       residues, so a kick that moves both passed.
     - serious
     - convert and calibrate read r(1) of each level late in p1 of cycle 2
       and take G as the mean r(1) step over the held-input step of two
       level pairs whose d(1) agree (-0.6125 and -0.2625 V, +0.2625 and
       +0.6125 V, so r(1) spans -0.525 to +0.525 V around the calibration's
       +/-0.35 V). Row ``radix_error``: the calibrated x within 2e-4 of 1/G.
     - ``tests/test_convert.py`` and ``tests/test_measure.py`` (known
       gain of 1.99 against 1.995, both orders, missing r(1)). The row
       misses at four corners (worst 4.6e-4 at ff_cold) and stands in the
       pending list: at the CI's truncation tolerance of 7 the residues
       carry 0.1 to 1 mV of integration error; at 1 the row reads 6.9e-5
       at tt, for twice the CPU (finding 22).
   * - 16
     - The offset bench reported r(1)/(G - 1), which is 2 e0 + e/(G - 1).
       On that formula the 20 samples had a sigma of 4.15 LSB.
     - serious
     - The bench reads r(0) and reports (r(1) - r(0))/(G - 1). The spread
       was traced seed by seed (table below): the OTA's own offset carried
       3.25 of the 3.24 LSB sigma, so the input pair went to 96/1, the top
       sources to L = 5 and the sinks to 60/4. Row ``offset_spread``.
     - ``tests/test_offset.py`` (r(0) = 1 mV, r(1) = 4 mV at G = 2 gives
       2.19 LSB); the offset bench over 20 samples.
   * - 17
     - At tt the loop gain is 2.0001 and x = 0.5 rebuilds the same codes,
       so dc_linearity_typical passes with the calibration broken.
     - serious
     - calibrate converts five levels while the radix is searched and
       prints ``radix_error``, ``inl_lsb`` and ``inl_x_half_lsb`` over
       them. Row ``radix_error_mismatch`` over three samples at tt.
     - The row misses in all three samples (6.3e-4 to 1.25e-3) and stands
       in the pending list.
   * - 18
     - convert at ff_cold ran 21.7 minutes against 20.
     - moderate
     - convert converts its eight levels, the overload and zero while the
       radix is searched, and checks the sequencer's own codes on two
       levels after ``cal_done``, printing no line fit when they differ
       from the rebuilt codes (216 clocks, was 312); the comparator
       bench bisects its thresholds in 8 steps on the second strobe with a
       0.5 ns step limit (thresholds within 2.4 mV of the 9-step search
       over the 20 samples, 25 s a run against 100 s).
     - convert at tt, ss, ss_hot, ff and ff_cold took 729, 713, 684, 698
       and 1025 s of one thread (five runs at once on 8 cores); the whole
       ``.ci/run`` took 158 and 180 minutes of one thread in two fresh-clone
       runs. With the model, the logic and its flow added, the last
       fresh-clone run took 111 minutes (convert alone at tt: 305 s on a
       quiet machine).
   * - 19
     - The common-mode loop breaks between the CMFB output and the OTA's
       ``cmfb`` pin, one net in a flat cell.
     - serious
     - swecyc_core brings ``cmfb_out`` and ``cmfb`` out apart; swecyc_adc
       and the startup bench join them with a 5 fF wire load, the loop
       bench through its injection source.
     - pm_common_mode on the extracted core at every corner.
   * - 20
     - Extraction renumbers devices, so the ota_op bench's probes of
       named transistors void its run on the extracted core.
     - moderate
     - ota_headroom runs on the leaves' schematics in its own
       configuration (``signoff/headroom.toml``); the core's configuration
       holds the OTA's gain at the core's ports.
     - ota_headroom at every corner; core_gain on the extracted core.
   * - 21
     - The first drawn core ran p1b beside the CMFB's refresh plate for
       340 um (16.1 fF), and the output common mode settled 65.7 mV off vcm
       at tt on the extracted core.
     - serious
     - Clocks along the device rows behind a supply and a shield, floating
       nets between quiet ones, pairs mirrored (largest clock coupling to a
       floating node 0.56 fF).
     - startup on the extracted core at every corner.
   * - 22
     - The radix rows hold x to 2e-4, about 0.14 mV in a residue, while
       ngspice at the project's truncation tolerance of 7 leaves 0.1 to
       1 mV of integration error in the residues (line-fit residuals of
       the ten levels' r(1); chord gains from 1.999 to 2.029 at ff). The
       rows then read the simulator, and a move of x between two runs, as
       the review's timing check reads it, is partly noise.
     - serious (blind spot)
     - Open. trtol 1 brings the residuals under 0.08 mV and radix_error to
       6.9e-5 at tt, but doubles convert; chgtol 1e-16 met it at tt for
       1.8 times the CPU, and larger step limits at trtol 1 missed it
       (Design failures).
     - Pending rows ``radix_error`` and ``radix_error_mismatch``.
   * - 23
     - The plan says Ch reproduces the held residue within a few mV almost
       at once. When p1 begins, Cs and Cf take the OTA output and the OTA
       slews back: 266 mV off 4 ns after p1 rises at ss, 52 mV at 20 ns,
       3 mV at 40 ns (282, 27 and 0.6 mV at ff_cold), so a strobe earlier
       than about 30 ns would eat the 1.5-bit redundancy.
     - moderate
     - The strobe stays as p1e falls; any early strobe keeps at least
       28 ns at ff_cold.
     - Probe decks of the converter at ss and ff_cold at trtol 1.

Offset, seed by seed
--------------------

Scratch copies of each of the 20 samples of the offset bench removed one
source at a time with the same draws (the unchanged copy reproduced every
figure). The OTA part is the OTA's input offset read late in p1 times the
plan's factor a0 + (a + b)/(G - 1) = 4.51. Figures in LSB, on the schematic
with the first cut's OTA.

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma over 20 samples
   * - Offset, (r(1) - r(0))/(G - 1)
     - 3.24
   * - OTA input offset times 4.51
     - 3.25 (fitted slope 4.48)
   * - Switch injection
     - 0.24
   * - Comparator kick
     - 0.02
   * - Rest
     - 0.06

Within the OTA the input pair carried 0.77 mV, the top sources 0.37 mV and
the sinks 0.29 mV. These 20 seeds are a high draw: seeds 21 to 60 give an OTA
offset sigma of 0.67 mV, where the kit's matching constants predict 0.71 mV.
With the resized OTA the schematic gave a sigma of 2.53 LSB on the same seeds.
On the extracted core the draws differ from the schematic's, because the
flattened netlist orders its devices otherwise, and the 20 samples gave a
sigma of 2.05 LSB (3 sigma 6.15, worst 3.86 LSB). The row therefore holds
with margin on this draw, but the first draw shows that a sigma near 2.5 LSB
is possible for another set of 20 seeds.

The offset of the first three samples matches the offset read from the
converted code of a zero input in the same samples of calibrate, within the
0.12 LSB resolution of the code:

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset bench
     - Zero input converted
   * - 1
     - +0.17 LSB
     - 0.00 LSB
   * - 2
     - -0.75 LSB
     - -0.86 LSB
   * - 3
     - +0.07 LSB
     - +0.12 LSB

Comparator threshold over mismatch
----------------------------------

The comparator bench finds both thresholds by bisection on a held input and
prints the worse error against +/-175 mV. Over 20 samples at tt the errors
were 1.1 to 24.8 mV (mean 12.1, sigma 5.9 mV, 3 sigma about 30 mV), inside
the plan's 40 mV. Row ``comparator_threshold`` holds each sample to 40 mV.

Crossings
---------

``make crossings`` ran each block's shortest bench once, outside CI, on the
extracted core with the resized OTA: ss at 1.98 V and -20 C, ff at 1.62 V and
85 C, ss devices with low resistors and capacitors at 1.62 V and -20 C, and
ff devices with high resistors and capacitors at 1.98 V and -20 C. Every row
held. The startup, settle, loop, switches and clkgen rows are from a run of
2026-12-22 with the common-mode reset in swecyc_switches (finding 42); the
comparator and the OTA's operating point, which it does not touch, are from
the first run.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss, 1.98 V, -20 C
     - ff, 1.62 V, 85 C
     - ss, passives low
     - ff, passives high
   * - startup, cm_error_mv
     - 20
     - 1.38
     - 4.49
     - 2.65
     - 2.70
   * - settle, error_mv
     - 0.5
     - 0.0006
     - 0.0011
     - 0.0007
     - 0.0006
   * - loop, pm_amplify_deg
     - 60
     - 86.7
     - 85.1
     - 87.0
     - 84.6
   * - loop, pm_hold_deg
     - 60
     - 82.5
     - 80.0
     - 80.0
     - 79.8
   * - loop, pm_cm_deg
     - 60
     - 90.5
     - 89.0
     - 89.0
     - 89.2
   * - switches, worst_ron_c_ns
     - 4
     - 3.55
     - 2.44
     - 3.22
     - 2.20
   * - clkgen, nonoverlap_ns
     - 2
     - 4.11
     - 4.13
     - 5.81
     - 3.08
   * - clkgen, early_lead_ns
     - 1
     - 2.05
     - 2.05
     - 2.86
     - 1.61
   * - comparator, decision_ns
     - 5
     - 1.28
     - 0.99
     - 1.53
     - 0.85
   * - comparator, threshold_error_mv
     - 40
     - 1.86
     - 7.21
     - 1.86
     - 7.99
   * - ota_op, min_margin_mv (schematic)
     - 50
     - 73.2
     - 75.7
     - 69.9
     - 58.7

Blind spots
-----------

The held input on the extracted core sits 5.0 to 6.1 mV inside the input at
+/-0.6125 V over the corners (0.3 mV on the schematic), a gain error of about
1% in the input sample that no row holds. The line fit and the radix rows do
not see a gain error, and the offset bench's G, which it takes from the input
step, reads about 1% low for the same reason (1.987 to 1.991 against 2.005 to
2.010 from held values in calibrate), which moves its figure by about 1%. The
cause is not traced yet.

Traced since: the plate of Ch that faces the OTA input couples 8.2 fF to Cf's
bottom plate, which carries the output, and the output is shorted while Ch
loads the input, so 0.78 % of Ch samples zero (Design failures, "Model lost
the held input's coupling to the output"). The model carries it; it stays a
gain error of the converter, whose full-scale inputs of +/-0.70 V convert to
codes 5 and 1015 in the model at tt.

Review of the model and the logic
---------------------------------

The model, its block benches, the sequencer's bench, reset test and flow were
read against their runs. Figures are from the model bench at the five corners
and two mismatch samples on scratch configurations of 2026-12-21, unless a row
names the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The kit draws an 11 x 11 um MIM unit with a sigma of 0.043 %
       (4.7e-3 over the root of its area in um2), not the 0.25 % of the
       second review. Cs moves by 0.02 % between mismatch samples, so the
       40 samples of the dnl row barely move the radix; they move the OTA's
       offset (0.5 to 0.7 mV) and the thresholds (by up to 12 mV in two
       samples). A
       calibration that failed under a wider capacitor spread would not show
       there.
     - moderate (blind spot)
     - None in the circuit: the drawn core's couplings already put Cs/Cf at
       1.006 (G = 2.004 at tt), so calibration is exercised at every
       corner. The model's tests drive radix errors of known size; the
       sequencer's bench covers G from 1.875 to 2.125.
     - ``tests/test_model.py``; logic_bench; a probe deck of two MIM units
       at three seeds.
   * - 25
     - The model's r(1) misses the transistors' by up to 4.05 mV at ff_cold
       at the -0.69 V input, where the transistors' own r(1) moves by up to
       2.9 mV between truncation tolerances of 7 and 1. The row then reads
       the simulator as much as the model.
     - serious (blind spot)
     - Open after three attempts (Design failures, "Model missed the
       transistor residue transfer").
     - Pending row ``model_match``.
   * - 26
     - While Ch loads the input, the input port moves by up to 6 mV through
       the bench's 1.1 kOhm source (at zero input), yet Ch's sample follows
       the source within 0.3 mV. The transfer bench reads the input late in
       the following hold, where the port has settled.
     - minor
     - Not traced.
     - A probe of the transfer bench at tt.
   * - 27
     - The conversion in progress when ``cal_start`` is seen gives no code:
       its twelfth trit falls in the first forced frame.
     - minor
     - None; the datasheet states it.
     - logic_bench checks that no code appears there (25 cases).
   * - 28
     - The noise of the clocked circuit cannot be simulated: ngspice's
       devices are silent in transient.
     - moderate
     - The model adds kT/C of each sampling (2 kT C_node / C_fb^2 at the
       output) and the OTA's thermal noise from ``.noise`` (its
       input-referred floor at 10 MHz over 4 beta^2 tau) in every phase,
       an estimate; 0.22 to 0.31 mV rms input-referred over the corners,
       inside the 0.30 mV budget except ff (0.305 mV).
     - model bench at the five corners (``noise_estimate_uv``).
   * - 29
     - The sequencer's two chained 30 x 23 multipliers make 8,517 logic
       cells (181,329 um2 of core at 44 % utilization, over twice the drawn
       analog core), and the stock flow takes 29 minutes of one thread, most
       of it in detailed routing, about a sixth of CI's budget.
     - moderate
     - None yet. One multiplier would keep the search within 256 clocks
       (14 iterations of 15 multiply-adds and 11 weights, 221 clocks) at
       about half the area.
     - logic_flow (1760 s of one thread).

Review of the built specification
---------------------------------

A fourth review ran the built specification again in a fresh clone and read
it against scratch runs at converged simulator settings and at input levels
the benches do not use; the plan's column logic was read with it. Figures
are from scratch runs of 2026-12-21 named in each row, unless the row names
the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The benches that read residues ran at ngspice's default truncation
       tolerance of 7, whose integration error is as large as their
       limits. settle read 0.135 mV at ff_cold where the converged run
       reads 0.0007 mV; the model's transfer at -0.69 V sat 1.93 mV from
       the converged run at ff_cold.
     - serious
     - Each bench whose figure is a residue, a code or a radix runs at a
       setting chosen by a convergence run (table below), set by an
       ``.option`` line in its own deck.
     - The convergence table below.
   * - 31
     - The configuration's ``xtrtol`` acts only in decks with XSPICE parts,
       so the model's transfer deck ran at a tolerance of 7 whatever the
       configuration said.
     - moderate
     - The transfer deck and the block decks carry their own options.
     - The convergence table; the model bench's deck as written in its
       run folder.
   * - 32
     - The model missed the converged transistors' r(1) by up to 2.12 mV at
       ff_cold, following d(1) and sloping within each branch, because its
       reference term took the charge at the reference pins (which also
       charges the Cs plates' parasitics) or a closed-loop step (which
       counts the OTA's finite gain twice).
     - serious
     - Probes of the Cs plates showed csp - csn late in p2 within 2 uV of
       the model's Vref, so the reference term was right. The miss is the
       comparators' kick: they strobe as p1e falls, the hold loop answers
       through Ch until p1 falls, and the OTA input node is cut off up to
       2.3 mV from its held value, a charge that joins X in p2. A block
       bench (``benches/model_kick.sp``) measures that step at eleven held
       levels of each corner or sample, and the model carries it into the
       amplify phase (Design failures, "Strobe kick carried into the
       amplify phase"). The transfer and kick benches also warm up until
       the output common mode has settled.
     - Row ``model_match`` on the converged transfer at five corners,
       in the sign-off run. Scratch transfers at nine levels the bench
       does not use (-0.62 to +0.66 V): worst 1.12 mV at ff, 0.80 mV at
       ss, where one more level (-0.1786 V held) decided d(1) = 0 on
       transistors and -1 in the model (finding 37).
   * - 33
     - The calibrated x missed the chord gain of normal conversions at other
       levels while agreeing with the forced residues (3.9e-4 at ss_hot,
       2.6e-4 at ff_cold at a truncation tolerance of 1, levels moved by
       +37.1 mV).
     - serious
     - Not fixed; the cause is named. Converged, the miss is the
       circuit's: at ff_cold the converged run gives x = 0.497814 against
       1/G_chord = 0.498100 (2.86e-4), and trtol 1 gives 2.63e-4. The
       model, whose F(v) gives the chord gain of any two levels, predicts
       with its kick term, on the block parameters of scratch model runs,
       x - 1/G_chord of -2.56e-4 at ff_cold (transistors -2.86e-4, converged), +1.0e-4 at
       tt (+0.7e-4 at trtol 1) and +1.25e-4 at ss_hot (+3.8e-4 at
       trtol 1). The strobe's kick follows the comparators' decisions and
       not the applied trit, and in the forced cycle at +Vref/4 the upper
       comparator sits on its threshold, so the forced pair carries a kick
       that normal conversions of the same trit do not. Four attempts at
       the kick are recorded (finding 14). How that comparator resolves
       moves the row by more than its limit: at tt it met 6.9e-5 while
       the comparator decided +1 in both forced frames; since the
       common-mode reset of finding 42 it decides 0 there, and the row
       reads 3.2e-4 at trtol 1 and 7.2e-5 converged (convert at tt,
       2026-12-22).
     - Rows ``radix_error`` and ``radix_error_mismatch``, pending with
       their figures; the model's ``radix_against_chords`` on a corner's
       block parameters.
   * - 34
     - Each column carried the whole sequencer with two 30 x 23 multipliers:
       8,517 cells in 181,329 um2 of core. A serial datapath in each column
       would need about 4,900 clocks of arithmetic, over two hours a corner
       of transistor simulation.
     - serious
     - The logic splits. swecyc_sequencer stays in each column with a
       weight ring that turns on trit slots only; swecyc_calibrator, one an
       array, runs the search and the powers of x with one multiplier (three
       chained multiply-adds since finding 38) for
       one column at a time. ``cal_done`` rose 229 clocks after the
       column's last forced trit when no other column waits (85 since
       finding 38).
     - Own row ``sequencer_area`` (30,830 um2 against 40,000 um2 in the
       flow run of 2026-12-21); logic_bench with four columns on one
       calibrator, ``cal_start`` while another column is served;
       logic_reset over both modules.
   * - 35
     - The README gave core_gain as 72.1 dB at ff where its run gave
       73.3 dB.
     - minor
     - Figures in the README and the datasheet are taken from the last
       fresh-clone run and name it.
     - README, results table.
   * - 36
     - ``make tb`` stopped with make's error on an unmet row before
       printing the codes, the line fit and the radix.
     - moderate
     - The target prints the bench's results whatever its rows, then
       exits with the bench's status; ``make calibrate`` likewise.
     - ``make tb`` in a fresh clone.

   * - 37
     - Near +/-Vref/4 the comparators inside the converter decide as if
       their thresholds sat at least 2.6 mV further out than the model's
       comparator bench gives at ss (at least 0.15 mV at ff), so a level
       held within about 3 mV of a threshold gives the transistors and
       the model different trits. A first comparator's decision kicking
       the outputs before the second resolves would explain it; no run
       has confirmed that.
     - minor
     - None in the circuit: the 1.5-bit redundancy absorbs it. Levels that
       compare the model with the transistors stay at least 5 mV from the
       thresholds.
     - A scratch transfer at ss with a level at -0.1786 V.
   * - 38
     - The calibrator's 229 clocks after the last forced trit kept the
       converter's transistors running idle: convert simulated 260 us, of
       which 80 us waited for ``cal_done``, at about 5 s of CPU a clock.
     - moderate
     - The calibrator evaluates three chained Horner steps a clock (three
       multiply-adds where the plan had one multiplier), with the same
       arithmetic: ``cal_done`` rises 85 clocks after the last forced
       trit (109 when the deltas are replayed, at most 112 after the
       calibrator's release for a queued column). convert now ends 180 us
       in, with its two checked levels right after the ten. The
       calibrator doubles: 171,925 um2 of core and 2,084 s of flow CPU
       against 85,414 um2 and 1,012 s; a Booth-recoded version with 17 %
       less cell area routed more slowly and was dropped.
     - logic_bench (``cal_done`` within 112 clocks, bit-true codes);
       convert at tt, 1,307 s against 2,253 s of one thread, the same x,
       codes and line fit (scratch runs of 2026-12-22).
   * - 39
     - The whole CI run takes more than the 200 minutes of one thread that
       a two-core machine allows: convert at five corners, calibrate in
       three samples, the model at five corners twice (its planted fault
       reruns it) and model_mismatch with the kick bench in each of 40
       samples are each near an hour on their own.
     - serious
     - Step limits and tolerances taken where a tighter run moves no
       figure by a tenth of its limit (clkgen, the comparator's threshold
       search); convert shortened (finding 38). Cheaper settings that moved
       a figure were not taken (Design failures: the mismatch kick at
       trtol 7, a tolerance change after the warm-up, convert at a 20 ns
       step limit, which moved x by 2.1e-4). The calibrator's flow at 30 and
       25 % utilization saved 8 % of its CPU for 34 and 60 % more area, and
       was not taken. Then: convert's calibrated codes checked on its last
       four levels instead of two more (160 us against 180 us); the kick
       bench's warm-up at tt cut from 11 cycles to 5 (Convergence); KLU in
       the kick bench and offset, where it saved 14 and 19 %. KLU slowed
       settle, startup and convert, and a warm-up of 5 cycles holds only at
       tt (Design failures).
     - The third fresh-clone run of 2026-12-22 took 168.3 minutes of one
       thread on 8 cores (41 minutes of wall time), within the budget, on
       a host that ran the model bench in about half the CPU of the
       earlier runs' host; there the second run that day took 342 minutes
       and the first 494. The model at five corners and again for its
       fault, model_mismatch's 40 samples and the two flows printed 75.5
       of them; the rest is mostly convert at five corners and calibrate
       in three samples, which locked rows and the design review's rows
       call for.
   * - 40
     - A capacitor plan far from G = 2 (the planted fault with Cf units
       drawn as Cs, G near 4) made the model bench refuse all figures: the
       model's chord-gain diagnostic used the transistor check's radix
       window, so the fault run read no sndr at all.
     - moderate
     - The model's chord gain has no radix window.
     - fault_circuit_model; a model test at G = 4.
   * - 41
     - The DNL of one mismatch sample moves by up to 0.11 LSB (sample 7,
       0.252 to 0.141 LSB) when a block parameter moves as little as the
       kick's 0.05 mV. With kT/C noise on, the model's calibration follows
       another sequence of noise draws once one decision changes, and the
       calibrated x moves by about 2e-5, which the DNL follows. With noise
       off the same change moves the DNL by at most 0.043 LSB.
     - minor
     - None in the circuit: the row takes the worst of the 40 samples,
       0.30 LSB against 0.5, which moved by 0.004 LSB. A single sample's
       DNL with noise on is not used to judge a setting; the kick's
       warm-up was judged on K and on the DNL with noise off.
     - Scratch model runs of 2026-12-22 over the 40 parameter sets of the
       fresh-clone CI run, with the kick of the CI run and of a 5-cycle
       warm-up.
   * - 42
     - After an input beyond full scale the saturated loop winds up the
       CMFB, and +0.50 V reads 108 LSB low at tt and ff.
     - serious
     - Each load holds the outputs at vcm and cmfb at vbcm.
     - Row ``overload_recovery``.

Convergence
-----------

Each bench whose figure is read from a residue, a code or a radix was run
once more at converged settings: truncation tolerance 1, reltol 1e-4,
abstol 1e-14, vntol 1e-7, chgtol 1e-17 and half the bench's step limit. Its
setting is the cheapest found whose figure moves by less than a tenth of its
limit against that run. CPU times are of one thread with 9 to 15 other
simulations on the 8 cores, so they compare with each other and not with the
README's. The kick bench and offset solve their matrices with KLU, which
moved the kick steps by at most 0.009 mV at tt and the offset of samples 1
and 2 by at most 0.0002 LSB, for 14 and 19 % less CPU (80 s
against 93 s and 42 s against 51 s, run side by side). The other benches keep
the default solver, under which they ran as fast or faster (Design failures).

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 30 28

   * - Bench
     - Figure, a tenth of its limit
     - Setting
     - Chosen against converged
     - CPU a run, chosen and converged
   * - settle
     - error_mv, 0.05 mV
     - gear, trtol 7
     - 0.0010, 0.0009, 0.0020, 0.0013, 0.0006 mV against 0.0011, 0.0009,
       0.0020, 0.0013, 0.0007 mV at tt, ss, ss_hot, ff and ff_cold. The
       trapezoidal default read 0.0267 to 0.135 mV (ff_cold), and trtol 1
       still 0.0982 mV at ff_cold.
     - 178 to 219 s, 1,160 to 1,265 s (trapezoidal at 7: 128 s)
   * - offset
     - offset_lsb, 0.8 LSB
     - trapezoidal, trtol 7 (unchanged)
     - Samples 1 to 5 at tt: +0.169, -0.755, +0.066, +1.937, +1.755 LSB
       against +0.178, -0.749, +0.079, +1.956, +1.769 LSB, worst move
       0.019 LSB (sample 4). Samples 6 to 20 were not run converged.
     - 68 s, 633 s
   * - convert
     - radix_error, 2e-5; inl_lsb, 0.3 LSB; zero_after_overload_lsb,
       0.1 LSB; overload_recovery_lsb, 0.3 LSB
     - trapezoidal, trtol 1
     - Runs of 2026-12-22 with the common-mode reset (finding 42), the
       230 us deck, at tt and ff_cold. Normal conversions converge: held
       inputs within 0.05 mV and r(1) within 0.14 mV, 1/G_chord within
       1.5e-5, zero_after_overload_lsb 0 against 0, and
       overload_recovery_lsb 0 against 0 at tt and 0 against 1 at ff_cold
       (one step of a figure read from whole codes, which cannot resolve
       its tenth). The calibrated x does not: in the forced frames the
       upper comparator sits on its threshold, and the way it resolves,
       which the settings tip, sets the strobe's kick (finding 33). x read
       0.498005 against 0.498413 at tt (radix_error 3.21e-4 against
       7.2e-5) and 0.497849 against 0.497566 at ff_cold (2.52e-4 against
       5.40e-4, where the first forced frame decided 0 at trtol 1 and +1
       converged). The line fit, rebuilt with that x, moved from 0.464 to
       0.310 LSB at tt and from 0.702 to 0.000 LSB at ff_cold, over its
       tenth; both settings meet dc_linearity by over 2.2 LSB, and the
       radix rows stay pending. Before the reset the deck's x converged
       (0.498383 against 0.498398 at tt, 0.497818 against 0.497814 at
       ff_cold). Gear at trtol 7 moved x by 1.45e-4 at ff_cold and read x
       0.4986 at tt against 0.498383 at trtol 1, and the trapezoidal
       default 0.498661 at tt.
     - 603 s at tt (2026-12-22); converged about 4,100 s at tt and
       3,800 s at ff_cold (wall time of one thread, beside the CI run)
   * - calibrate
     - radix_error, 2e-5
     - trapezoidal, trtol 1, as convert
     - The same converter, clock and forcing as convert; no converged run
       of its own was made, for CPU time.
     - about 300 s a sample (110 us, 2026-12-22)
   * - model transfer
     - match_error_mv (the transistors' r(1)), 0.15 mV
     - trapezoidal, trtol 1, reltol 1e-4, 5 ns step
     - Worst move of r(1) 0.010 mV (tt and ff_cold); ss 0.006, ss_hot
       0.006, ff 0.005 mV. At trtol 7 it moved by 2.92 mV (tt, the deck
       before its longer warm-up) and 1.93 mV (ff_cold). The converged
       runs at 1 ns and 0.5 ns agree within 1 uV (ff_cold).
     - about 360 to 420 s, 719 to 959 s
   * - model kick
     - the kick step K, through r(1), 0.15 mV
     - trapezoidal, trtol 1; 11 warm-up cycles, 5 at tt
     - Moved K by at most 0.067 mV (tt; ss 0.023, ss_hot 0.032, ff
       0.014, ff_cold 0.034 mV). At trtol 7, 0.98 mV at ff_cold. At tt, 5
       warm-up cycles moved K by at most 0.077 mV against 11 over the 40
       mismatch samples, and 20 cycles by at most 0.010 mV in samples 32,
       34, 36 and 37; the DNL with noise off moved by at most 0.043 LSB
       and the row's worst over the 40 samples from 0.301 to 0.306 LSB.
     - 94 to 137 s at trtol 1, 615 to 1,016 s
   * - model comparators
     - the thresholds of the model
     - trapezoidal, trtol 1, reltol 1e-4
     - The same thresholds as the converged run at every corner; the
       default read them 4.8 mV inside at ff_cold and 5.5 mV at ff.
     - 3.3 to 5.6 s, 10 to 13 s
   * - model blocks
     - F(v), quasi-static
     - gear, default tolerances
     - F moved by 1.05 uV at most (ss_hot), under 4 uV in r(1). The
       converged run at ff stopped after its transient part: its
       ``.noise`` stalls, and noise is no transient figure.
     - about 10 s, 38 to 153 s
   * - clkgen
     - nonoverlap_ns, 0.2 ns; early_lead_ns, 0.1 ns
     - trapezoidal, trtol 7, 0.25 ns step limit
     - Against the 0.1 ns default, nonoverlap moved by 0.015, 0.004 and
       0.109 ns and the early lead by 0.042, 0.081 and 0.011 ns at tt, ss
       and ff_cold. The default is within 0.002 and 0.007 ns of a run at
       0.05 ns, trtol 1 and reltol 1e-4 at tt. A 0.5 ns limit moved
       nonoverlap by 0.25 ns at ss and was not taken.
     - 24 s, 70 s (default), 111 s
   * - comparator
     - threshold_error_mv, 4 mV
     - trapezoidal, trtol 7, 2 ns step limit in the threshold search
     - Against 0.5 ns, each threshold the same or one bisection step
       (0.625 mV) apart, at tt and in samples 1 and 2; the decision
       transient is unchanged.
     - 19 s, 32 s a sample
