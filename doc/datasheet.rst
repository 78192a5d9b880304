Swecyc datasheet
================

Swecyc is a 10-bit, 100 kS/s cyclic analog-to-digital converter for the
column readout of a CMOS image sensor, on SKY130 1.8 V devices. One 1.5-bit
flip-around stage is reused every clock cycle. A hold capacitor keeps each
residue at the OTA output while the flip-around capacitors sample it again,
so every cycle passes through the same capacitors and the same two OTA
configurations, and the loop has a single radix G. The sequencer measures
x = 1/G at start-up by comparator-forcing foreground calibration and rebuilds
each code as 512 + 512 sum d(k) x^k, so the design can use 250 fF capacitor
units and a folded cascode of about 70 dB where an uncalibrated converter
would need 72 dB at every corner.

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
                | swecyc_sequencer: frames, forcing, radix search,      |
                | weights, code rebuild                                 |
                +--+--------------------------------------------------+-+
                   | load force force_up                              | code radix cal_done

The analog top is swecyc_adc. Its core (the folded-cascode OTA, its
switched-capacitor common-mode feedback and the 16-unit MIM array) is drawn
in Magic; the switches, comparators and clock generator are schematics. The
sequencer is synthesisable SystemVerilog.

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
input. Each of cycles 1 to 11 holds the last residue in p1, where both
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
forced to 0 and the second with d(1) forced to +1, sums the trit differences
per k, and searches x in (0.4706, 0.5333] by 14 halvings, evaluating
sum d(k) x^(k-1) by Horner's rule with two multiply-adds a clock. It then
builds the weights x^1 to x^12 and raises ``cal_done`` 126 clocks after the
last forced trit, at every P (the sequencer's bench). A calibration takes
32 P + 126 clocks from the first forced frame, 382 clocks (318 us) at
P = 8. The conversion in progress when ``cal_start`` is seen gives no code.
A search that ends at either edge of its range raises ``cal_error`` and
keeps x = 0.5.
