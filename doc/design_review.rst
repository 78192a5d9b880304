Design review
=============

Two reviews read the specification and the plan before design work. The first
found ten faults, the second three more cases. Each row gives the failing case,
its severity, the fix, and the test or run that covers it. A run that does not
exist yet is named as pending, and the matching row stands in the pending list
of the sign-off configuration.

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
     - Pending: the model's sndr row at ff and ss_hot with noise from
       ``.noise``.
   * - 7
     - A divider in the radix search needs about 470 clocks against 256.
     - moderate
     - Search x = 1/G by Horner's rule without a divider.
     - Pending: the sequencer's self-checking bench.
   * - 8
     - The convert bench passes with calibration broken (0.66 to 1.8 LSB from
       the line with a wrong radix).
     - moderate
     - convert prints no figure without ``cal_done`` or with ``cal_error``, and
       prints the codes rebuilt with x = 0.5.
     - The convert bench; the planted logic fault is pending.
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
