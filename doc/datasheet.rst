Swecyc datasheet
================

Swecyc is a 10-bit, 100 kS/s cyclic analog-to-digital converter for the
column readout of a CMOS image sensor, on SKY130 1.8 V devices. One 1.5-bit
flip-around stage is reused every clock cycle. A hold capacitor keeps each
residue at the OTA output while the flip-around capacitors sample it again,
so every cycle passes through the same capacitors and the same two OTA
configurations, and the loop has a single radix G. The sequencer measures
x = 1/G at start-up by comparator-forcing foreground calibration and rebuilds
each code as 512 + 512 sum d(k) x^k, so the radix need not be exactly 2: the
drawn core's capacitor couplings put it at 2.003 to 2.005 over the corners,
with 250 fF capacitor units and a folded-cascode OTA of 73 to 75 dB.

Block diagram
-------------

::

                vrefp vcm vrefn                          ibias
                   |    |    |                             |
     vinp ---+  +--+----+----+----------------------+  +---+-----------------+
     vinn ---+--| swecyc_switches                   |--| swecyc_core         |
                | transmission gates, p1 latches,   |  | swecyc_ota          |
                | decision decode with forcing      |  | swecyc_cmfb         |
                +--+-------------+------------------+  | swecyc_caps (MIM)   |
                   | p1 p2 p1e   | dp dn   outp/outn   +---------------------+
                +--+----------+  |  +--------------------------+
     clk -------| swecyc_     |  +--| swecyc_comparator x 2    |
                | clkgen      |-----| +Vref/4 and -Vref/4      |
                +-------------+ strobe +-----------------------+
                                         | dp dn
                +------------------------+------------------------------+
                | swecyc_sequencer: frames, forcing, forced-pair sums,  |
                | weight ring, code rebuild                             |
                +--+-----------------------+--------------------------+-+
                   | load force force_up   | calibrator port          | code radix cal_done
                                   +-------+--------------------------+
                                   | swecyc_calibrator, one an array: |
                                   | radix search, weights            |
                                   +----------------------------------+

The analog top is swecyc_adc. Its core (the folded-cascode OTA, its
switched-capacitor common-mode feedback and the 16-unit MIM array) is drawn
in Magic; the switches, comparators and clock generator are schematics. The
column logic is synthesisable SystemVerilog: a sequencer in every column and
one calibrator shared by the columns of an array.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - Differential input, +/-0.70 V full scale around 0.80 V
   * - vrefp, vcm, vrefn
     - input
     - References 1.15, 0.80 and 0.45 V from low-impedance drivers; vrefp is
       also the OTA's input common mode
   * - ibias
     - input
     - 10 uA bias current into the pin
   * - clk
     - input
     - 1.2 MHz clock; p1 (hold) while high, p2 (amplify) while low
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - load, force, force_up
     - input
     - From the sequencer; latched inside while p1 is high
   * - dp, dn
     - output
     - Comparator decisions, held from strobe to strobe (dp above +Vref/4,
       dn above -Vref/4)

The sequencer's pins:

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Converter clock; asynchronous reset, active low
   * - cal_start
     - input
     - A rising level starts one calibration; held high, it starts one only
   * - cal_pairs[3:0]
     - input
     - Forced pairs P, 1 to 15 (0 reads as 1); the product value is 8
   * - dp, dn
     - input
     - Decisions, sampled on the rising clock edge
   * - load, force, force_up
     - output
     - Frame controls, changed on the rising clock edge
   * - code[9:0], code_valid
     - output
     - Output code, valid for one clock at the end of each frame
   * - radix[17:0]
     - output
     - Calibrated x, unsigned with 18 fraction bits (0.5 is 131072)
   * - cal_done, cal_error
     - output
     - Calibration finished; its search ended at an edge of the range and
       x = 0.5 was kept
   * - request
     - output
     - To the calibrator: from the start of the last forced frame until the
       weights begin to load
   * - pairs[3:0]
     - output
     - P, the search's target
   * - delta_valid, delta[5:0]
     - output
     - One summed difference delta(k) a clock, delta(2) first, signed
   * - select
     - input
     - The calibrator serves this column
   * - ready
     - input
     - The weights are ready
   * - weight[17:0], weight_error
     - input
     - x^k, unsigned with 18 fraction bits; the search's ``cal_error``
   * - take
     - output
     - The column takes one weight a clock, x^1 to x^13

The calibrator's pins, for C columns (parameter ``COLUMNS``); the fields of
column c sit at bit c, or at bits 4c and 6c of ``pairs`` and ``delta``:

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Converter clock; asynchronous reset, active low
   * - request[C-1:0], pairs[4C-1:0]
     - input
     - The columns' requests and their P
   * - delta_valid[C-1:0], delta[6C-1:0]
     - input
     - The columns' summed differences
   * - take[C-1:0]
     - input
     - The served column takes the weight on the port
   * - select[C-1:0], ready[C-1:0]
     - output
     - One column served; its weights are ready
   * - weight[17:0], weight_error
     - output
     - To every column: x^k rounded to 18 fraction bits, and ``cal_error``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 1.2 MHz, 12 clocks a conversion (100 kS/s)
   * - References vrefp, vcm, vrefn
     - 1.15, 0.80, 0.45 V, fixed over supply
   * - Reference step Vref = vrefp - vrefn
     - 0.70 V; 1 LSB = 1.367 mV differential
   * - Bias current
     - 10 uA
   * - Input
     - +/-0.70 V differential, common mode 0.80 V

Conversion and calibration timing
---------------------------------

A frame is 12 clocks. In p2 of cycle 0 the hold capacitor Ch samples the
input, while the OTA's inputs sit at vcmi, its outputs are shorted and held
at vcm, and the common-mode feedback's node is held at ``vbcm``, so every
frame starts the common-mode loop afresh, also after an input beyond full
scale. Each of cycles 1 to 11 holds the last residue in p1, where both
comparators decide a trit d(k), and amplifies it in p2 to
r(k) = G r(k-1) - d(k) Vref. The twelfth trit is decided in p1 of the next
frame's cycle 0, and ``code`` is valid after that clock edge. The decisions
decode as follows.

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
     - 0

Calibration holds the input at +Vref/4 (+175 mV). After ``cal_start`` the
sequencer runs P pairs of 16-cycle frames, the first of each pair with d(1)
forced to 0 and the second with d(1) forced to +1, and sums the trit
differences per k in a ring of 15 registers that turns once a forced trit.
The calibrator searches x in (0.4706, 0.5333] by 14 halvings, evaluating
sum delta(k) x^(k-1) by Horner's rule with three multiply-adds chained in
each clock, and builds the weights x^1 to x^13 with the first of them, one a
clock. The sequencer keeps
the weights in a ring that turns once a trit slot and stands at x^1 at every
frame start, so the rebuild reads only its head; x^13 waits in a register
beside it, for 13-trit frames to turn the ring through. A conversion in progress when
``cal_start`` is seen gives no code, and codes given before ``cal_done``
rises use the weights from before.

The calibrator serves one column at a time. A column that asks while another
is served waits, and a free calibrator takes the next requesting column after
the last one served.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Step
     - Clocks
     - Port
   * - Request
     -
     - ``request`` rises as the last forced frame starts
   * - Choice
     - 1
     - A free calibrator raises ``select`` of the next requesting column
   * - Differences
     - 15
     - ``delta_valid`` marks delta(2) to delta(16), one a clock: as the last
       forced frame decides them when ``select`` came by its d(2), otherwise
       read again from the ring once the frame is over
   * - Search
     - 70
     - 14 iterations of 15 multiply-adds, three a clock; ``ready`` rises
       with x
   * - Weights
     - 13
     - From the column's next frame start, ``take`` takes x^1 to x^12 into
       the ring's tail as the rebuild reads the old ones, then x^13; on the
       last, ``cal_done`` rises with ``radix`` = x^1 and ``cal_error``

With no other column queued, ``cal_done`` rises 85 clocks after the last
forced trit, at every P, and 109 clocks when the calibrator came free inside
the last forced frame; the column takes x^13 on that edge. ``ready`` rises 71
clocks after the last forced trit, one clock before the frame start that
begins the weights. A queued column's ``cal_done`` comes 101 to 112 clocks
after the calibrator's release, as its frame falls; the logic bench holds
both to 112 clocks and reached 85, 109 and 112 (``benches/logic_bench.sh``,
2026-12-22). A calibration of a column alone takes 32 P + 85 clocks from the
first forced frame, 341 clocks (284 us) at P = 8. A search that ends at either edge of its
range raises ``cal_error`` and keeps x = 0.5.

The calibrator computes x and the powers x^k in unsigned fixed point with 22
fraction bits, each power the last one times x and floored, and the Horner
sum with 8 integer bits. The ring holds each weight rounded to 18 fraction
bits. Over every x of the search range, 512 sum d(k) x^k before rounding lies
at most 0.0099 LSB from floating point with the same x for the 12 weights,
and 0.022 LSB on the 11-bit scale of 13 weights (``swecyc/sequencer.py``).

Model
-----

``swecyc/model.py`` is the converter as its charge equations, cycle by cycle,
in the differential half circuit. With F(v) the OTA's differential input
(offset included) that holds an output v, read from the OTA's DC transfer at
the corner, the hold and amplify phases give

.. code-block:: text

   hold:     Ch v = Q_h + (C_hold + Cg) F(v) - Cg F_carried
   amplify:  Cf v = (Cs + Cf) v_hold - Cs d Vref + (C_x + Cg) F(v) - Cg (F(v_hold) + K(v_hold))

where Q_h = Ch v_amplify for a residue and (Ch - Ch_out) v_in after a load,
C_x and C_hold are all the capacitance of X and of Ch's input-side plate, Cg
is the OTA input node's own, and F_carried is the OTA input left on Cg by the
phase before (none after a load, which resets the node). K is the step that
the comparators' strobe leaves on Cg for the amplify phase. The comparators
strobe as p1e falls and kick the OTA outputs, and the hold loop answers
through Ch until p1 falls and cuts the OTA input node off. K follows the
comparators' decisions and the held value (+2.2 mV at -0.69 V and -2.1 mV
at +0.69 V at ff_cold, 0.4 % of the residue through Cg/Cf = 1.29),
also when the sequencer forces d(1). Cf and Ch include the
couplings of X and of Ch's plate to the nets that carry the output (Ch_out of
Ch faces the output itself, which is shorted while Ch loads the input). Each
phase settles for 400 ns, slewing at twice the OTA's largest output current
over the phase's load and then with the loop's time constant. The comparators
decide on the held value against their thresholds, and the trits decode as in
the table above. The calibration and the code rebuild run the sequencer's own
fixed-point arithmetic (``swecyc/sequencer.py``, bit for bit as the RTL).

Every parameter comes from block simulations at the same corner or mismatch
sample, in the same sign-off run (``benches/model_blocks.sp``,
``benches/model_comparators.sp`` and ``benches/model_kick.sp`` on the
extracted core and the switches', comparators' and clock generator's
schematics):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured by
   * - Cs, Cf, C_x, Ch, Ch_out, C_hold, Cg
     - AC currents into held plates, each p/n pair driven in antiphase
   * - F(v), offset included
     - DC transfer from -0.90 to +0.90 V with bench servos on the input and
       on ``cmfb``
   * - Slewing current
     - Operating point at 0.3 V of input
   * - Time constants, amplify and hold
     - Loop-gain crossings of a copy of the loop bench's configurations
   * - Thermal noise density
     - ``.noise``, input-referred, at 10 MHz
   * - Thresholds
     - Ten-step bisection of each comparator's decision
   * - Vref
     - Operating point of the references loaded by both ladders; the Cs
       plates reach it late in p2 within 2 uV (transfer bench at ff_cold)
   * - K, the strobe's step on the OTA input node
     - Transient of swecyc_adc loading a level every cycle, 11 held levels
       from -0.70 to +0.70 V: the OTA input 1 ns after p1 falls less its
       value 8 ns before, with each level's decisions; the model interpolates
       among the levels of its own trit

The model is held to the transistors' held r(1) of nine inputs from -0.69 to
+0.69 V (``benches/model_transfer.sp``). The transient benches run at
tolerances chosen by convergence runs at tighter settings (trtol 1, reltol
1e-4, abstol 1e-14, vntol 1e-7, chgtol 1e-17, half the step limit), each of
which moved the model's r(1) by under a tenth of the row's 1.5 mV at every
corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Setting
     - Worst move of the model's r(1)
   * - Transfer (transistors' r(1))
     - trtol 1, reltol 1e-4, 5 ns step limit
     - 0.010 mV (tt and ff_cold)
   * - Kick steps K
     - trtol 1
     - 0.067 mV (tt)
   * - Comparator thresholds
     - trtol 1, reltol 1e-4
     - 0 (thresholds unchanged at every corner)
   * - OTA transfer (quasi-static)
     - default
     - 0.004 mV (ss_hot)

The transfer and kick benches warm up for about 10 us, until the output common
mode has settled from the supply ramp; at tt, where it settles sooner, the
kick bench warms up for 5 cycles (4.2 us).

Noise is an estimate: ngspice's devices are silent in transient, so the model
adds the kT/C of each sampling (2 kT C_node / C_fb^2 at the output) and the
OTA's thermal noise (its density times (C_node / C_fb)^2 over four time
constants) to every phase, as seeded Gaussian draws.

Electrical characteristics
--------------------------

Every figure is from the sign-off run of ``.ci/run`` in a fresh clone on
2026-12-22 (the third that day), with convert and calibrate at a truncation tolerance of 1. It
ended SIGNOFF OPEN for ``signoff/swecyc.toml``, with only the two radix rows
of the project's own unmet, and SIGNOFF PASS for the core and the OTA's
headroom. Each figure is the
worst over tt, ss (1.62 V, -20 C),
ss_hot (1.62 V, 85 C), ff (1.98 V, 85 C) and ff_cold (1.98 V, -20 C), or over
the mismatch samples at tt. The core (OTA, CMFB, capacitors) is its
capacitance-only extraction in every run; the switches, comparators and
clock generator are schematics with junction areas and estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 12 16 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - From
     - Bench
   * - SNDR after calibration, 20 kHz at -0.5 dBFS
     - at least 57 dB (stretch 59 dB)
     - 59.11 dB (SFDR 81.9 dB, ENOB 9.53)
     - ff
     - model, extracted-core parameters
     - model
   * - Model against the transistors' r(1)
     - at most 1.5 mV
     - 1.05 mV
     - ff
     - model and extracted core
     - model
   * - DNL after calibration
     - at most 0.5 LSB
     - 0.29 LSB
     - sample 30 of 40
     - model
     - model_mismatch
   * - Missing codes
     - none
     - 0
     - 40 samples
     - model
     - model_mismatch
   * - Eight DC conversions from the best-fit line, tt
     - at most 3 LSB
     - 0.46 LSB
     - tt
     - transistors
     - convert
   * - The same, every corner
     - at most 3 LSB
     - 0.70 LSB
     - ff_cold
     - transistors
     - convert
   * - Residue settling, 330 ns
     - at most 0.5 mV
     - 0.0010 mV
     - ss_hot
     - transistors
     - settle
   * - Phase margin, amplify / hold / common mode
     - at least 60 degrees
     - 83.1 / 77.6 / 88.9 degrees
     - ff_cold
     - transistors
     - loop
   * - Common mode 20 us after power-up
     - at most 20 mV off vcm
     - 4.6 mV
     - ff
     - transistors
     - startup
   * - Input-referred offset, uncorrected
     - at most 8 LSB, each of 20 samples
     - 3.91 LSB (3 sigma 6.70 LSB)
     - sample 6
     - transistors
     - offset
   * - Total power
     - at most 0.7 mW at tt
     - 0.248 mW
     - tt
     - transistors
     - convert
   * - Four columns and the calibrator against the model's vectors
     - no failed check
     - 0 of 61,260
     - logic
     - Icarus
     - logic_bench
   * - Outputs unknown after reset
     - none
     - 0 of 4,624 checks
     - logic
     - Icarus
     - logic_reset
   * - Stock flow: route violations, setup and hold slack at the slow and
       fast Liberty corners with 5 % derate
     - none, at least 0 ns
     - 0 violations; setup 327.6 / 331.1 ns, hold 0.277 / 0.094 ns
       (slow / fast)
     - slow, fast
     - sky130hd, routed
     - logic_flow

Input-referred noise, estimated from ``.noise`` and kT/C as the model section
describes, is 0.22 to 0.31 mV rms over the corners (0.305 mV at ff, 0.26 mV at
tt). The loop gain of normal conversions is 2.0046 to 2.0079 over the corners
on transistors (convert's ``normal_g``); the capacitor couplings of the drawn
core put Cs/Cf at 1.006 and the hold loses 0.78 % of the input to the
output's coupling, so full scale (+/-0.70 V) converts to codes 3 to 12 and 1013 to 1021 over the
40 mismatch samples at tt in the model (a gain error of about 1.3 %, which
the offset shifts). An input beyond full scale clips at code 0 or 1023 and
leaves no trace on the next conversion: the convert bench's +/-0.50 V right
after +/-0.95 V gives the same code as after an in-range input at every
corner. The line fits rebuild the codes with the calibrated x, which follows
how the upper comparator resolves at its threshold in the forced frames and
so moves with the simulator's settings: converged runs of the same bench read
0.31 LSB at tt and 0.00 LSB at ff_cold (README). The project's own rows
(radix error, overload recovery, switch time constants, non-overlap,
comparator thresholds and decision time) are in the README.

The curves below are generated by ``make datasheet-plots``
(``swecyc/plots.py``) from that run: the residue transfer at tt, the spectrum
at the corner of least SNDR, and DNL and INL of the sample of largest DNL
among the 40.

.. image:: model_transfer.png

.. image:: model_spectrum.png

.. image:: model_linearity.png

Area and power
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Power at tt
     - Power at ff
   * - swecyc_core (OTA, CMFB, capacitors), drawn
     - 75,650 um2 (452 x 167 um)
     - 0.221 mW
     - 0.249 mW
   * - swecyc_switches
     - schematic
     - 0.001 mW
     - 0.003 mW
   * - swecyc_comparator, both
     - schematic
     - 0.0003 mW
     - 0.0007 mW
   * - swecyc_clkgen
     - schematic
     - 0.005 mW
     - 0.012 mW
   * - References (both comparators' ladders)
     - 
     - 0.003 mW
     - 0.003 mW
   * - Bias current
     - 
     - 0.018 mW
     - 0.020 mW
   * - swecyc_sequencer, sky130hd, one a column
     - 30,830 um2 core (13,186 um2 of cells from synthesis, 40 %
       utilization)
     - not simulated
     - not simulated
   * - swecyc_calibrator, sky130hd, one an array (four columns)
     - 171,925 um2 core (69,220 um2 of cells from synthesis, 40 %
       utilization)
     - not simulated
     - not simulated
   * - Total (converter)
     - 
     - 0.248 mW
     - 0.287 mW

The logic's areas are from ``flow/run.sh swecyc_sequencer`` (2026-12-21, 369 s
of one thread) and ``flow/run.sh swecyc_calibrator`` (2026-12-22, 9,849 cells,
2,084 s of one thread), the stock flow, each routed with no violation and no
negative slack at the slow and fast Liberty corners. The calibrator's three
multipliers double its area and its flow time against the one of the
2026-12-21 run (85,414 um2, 1,012 s).

Power by block is from ``make power`` (``benches/power.sp``, six conversions
across the range after a warm-up frame, a separate supply meter for each
block) at tt and ff on the extracted core, 2026-12-22, with the common-mode
reset in the switches; its tt total agrees with convert's within 0.2 %.

.. image:: swecyc_core_layout.png
