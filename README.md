# Swecyc

Swecyc is a 10-bit, 100 kS/s cyclic ADC for the column readout of a CMOS image
sensor, built on SKY130 1.8 V devices. One 1.5-bit flip-around stage is reused
every clock cycle, with a hold capacitor that keeps the residue at the OTA
output while the flip-around capacitors sample it again. Its residue gain G is
measured at start-up by comparator-forcing foreground radix calibration: with
the input held at +Vref/4, the first decision is forced to 0 and then to +1,
both residues are digitized, and the sequencer finds x = 1/G by binary search.
Each code is then rebuilt as 512 + 512 sum d(k) x^k.

## Block diagram

```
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
            | swecyc_sequencer (SystemVerilog), one a column:       |
            | frames, forcing, forced-pair sums, weight ring, code  |
            +--+-----------------------+--------------------------+-+
               | load force force_up   | request, deltas,         | code radix cal_done cal_error
                                       | weights, cal_error       |
            +--------------------------+---------------------------+
            | swecyc_calibrator (SystemVerilog), one an array:       |
            | radix search and powers of x, three multiply-adds      |
            +--------------------------------------------------------+
```

The leaf cells are xschem schematics in `xschem/`; `spice/swecyc_core.spice`
and `spice/swecyc_adc.spice` join them. Each column carries its own
`rtl/swecyc_sequencer.sv`; one `rtl/swecyc_calibrator.sv` serves the columns
of an array in turn. `rtl/swecyc_logic.sv` joins one sequencer and a
one-column calibrator, and runs inside ngspice through d_cosim with Icarus.

## Results

The datasheet is `doc/datasheet.rst`. The OTA, its CMFB and the capacitor array form swecyc_core, drawn by
`layout/swecyc_core.tcl` (75,650 um2, 452 x 167 um) and simulated from its
capacitance-only extraction in every bench that uses them. The switches, the
comparators and the clock generator are schematics with junction areas and
estimated wire loads, so the sign-off command labels every converter figure
"on the schematic"; the From column below says what each figure rests on.
Every figure is from `.ci/run` (`make test`) in a fresh clone on 2026-12-22
(the third that day), with convert and calibrate at a truncation tolerance
of 1. That run gave SIGNOFF PASS for core.toml and headroom.toml and SIGNOFF
OPEN for swecyc.toml: 34 of its 36 rows passed, the two radix rows failed and
stand in `signoff/pending`, and its three planted faults were caught. A
figure over corners is the worst of tt, ss, ss_hot, ff and ff_cold.

![swecyc_core layout](doc/swecyc_core_layout.png)

| Row | Limit | Figure | From | Bench |
|---|---|---|---|---|
| dc_linearity_typical | at most 3 LSB from the best-fit line, tt | 0.46 LSB | extracted core | convert, tt |
| dc_linearity | at most 3 LSB, every corner | 0.70 LSB at ff_cold | extracted core | convert, each corner |
| power | at most 0.7 mW, tt | 0.248 mW | extracted core | convert, tt |
| residue_settling | at most 0.5 mV at 330 ns, every corner | 0.0010 mV at ss_hot | extracted core | settle, each corner |
| pm_amplify | at least 60 degrees, every corner | 83.1 degrees at ff_cold | extracted core | loop, each corner |
| pm_hold | at least 60 degrees, every corner | 77.6 degrees at ff_cold | extracted core | loop, each corner |
| pm_common_mode | at least 60 degrees, every corner | 88.9 degrees at ff_cold | extracted core | loop, each corner |
| startup | at most 20 mV, every corner | 4.6 mV at ff | extracted core | startup, each corner |
| offset | at most 8 LSB, each of 20 samples | 3.91 LSB (sample 6) | extracted core | offset, tt, 20 mismatch samples |
| sndr | at least 57 dB, every corner | 59.11 dB at ff | model, extracted-core parameters | model, each corner |
| sndr_stretch | at least 59 dB (stretch) | 59.11 dB at ff | model | model, each corner |
| model_match | at most 1.5 mV | 1.05 mV at ff (0.81 tt, 0.81 ss, 0.81 ss_hot, 0.93 ff_cold) | model against extracted core | model, each corner |
| dnl | at most 0.5 LSB, 40 samples | 0.29 LSB (sample 30) | model | model_mismatch, tt, 40 mismatch samples |
| missing_codes | none, 40 samples | 0 | model | model_mismatch, tt, 40 mismatch samples |
| logic_bench | no failed check | 0 of 61,260 checks | logic | logic_bench |
| logic_reset | no unknown output | 0 in 4,624 checks | logic | logic_reset |
| flow_route and four slacks | no violation, no negative slack | 0 violations; setup 327.6 / 331.1 ns, hold 0.277 / 0.094 ns (slow / fast) | sky130hd, routed | logic_flow |

Rows of the project's own, from the design reviews, in the same run:

| Row | Limit | Figure | From | Bench |
|---|---|---|---|---|
| radix_error | calibrated x within 2e-4 of 1/G of normal conversions, every corner | 3.21e-4 at tt (3.1e-6 ss, 1.49e-4 ss_hot, 3.0e-5 ff, 2.52e-4 ff_cold): unmet, pending | extracted core | convert, each corner |
| radix_error_mismatch | the same, each of 3 samples at tt | 3.56e-4 (sample 1; 8.0e-5 and 4.0e-5 in samples 2 and 3): unmet, pending | extracted core | calibrate, 3 mismatch samples |
| offset_spread | 3 sigma of the signed offset about its mean at most 8 LSB | 6.70 LSB | extracted core | offset, tt, 20 mismatch samples |
| comparator_threshold | at most 40 mV, each of 20 samples | 25.3 mV (sample 13) | schematic | comparator, tt, 20 mismatch samples |
| comparator_decision | at most 5 ns, 10 mV overdrive | 1.52 ns at ss | schematic | comparator, each corner |
| zero_after_overload | at most 1 LSB | 0.125 LSB at ss_hot | extracted core | convert, each corner |
| overload_recovery | +/-0.50 V right after +/-0.95 V within 3 LSB of the same level after an in-range one | 0 LSB at every corner | extracted core | convert, each corner |
| switch_time_constant | at most 4 ns | 3.32 ns at ss_hot | schematic | switches, each corner |
| nonoverlap | at least 2 ns | 2.32 ns at ff_cold | schematic | clkgen, each corner |
| early_lead | at least 1 ns | 1.25 ns at ff_cold | schematic | clkgen, each corner |
| sequencer_area | at most 40,000 um2 of core | 30,830 um2 (1,524 cells) | sky130hd, routed | logic_flow |
| calibrator_route and four slacks | no violation, no negative slack | 0 violations; setup 328.1 / 331.5 ns, hold 0.548 / 0.167 ns (slow / fast); 171,925 um2 of core, 9,849 cells for four columns | sky130hd, routed | calibrator_flow |
| ota_headroom | at least 50 mV above saturation | 58.5 mV at ff_cold | schematic (headroom.toml) | ota_op, each corner |
| core_gain | at least 60 dB at the core's ports | 73.3 dB at ff | extracted core (core.toml) | core_gain, each corner |

The convert bench converts its eight levels, an overload and zero while the
radix is searched, then +0.50 V and -0.50 V each before and right after an
input of its sign beyond full scale (+/-0.95 V), with zero between the pairs,
and rebuilds their codes from the trits with the calibrated x. The levels from
the seventh on give their codes after `cal_done`, so the sequencer rebuilds
them with the calibrated weights; the bench fails unless the last ten do, and
prints no line fit when those codes differ from the rebuilt
ones or when the calibrator's radix differs from its bit-true twin's over
the same forced trits. It prints the calibrated radix, the codes rebuilt
with x = 0.5, and `normal_g`, the loop gain of normal conversions from held
residues. convert
and calibrate run at a truncation tolerance of 1, settle with gear
integration, and the model's transfer, comparator and kick decks at their own
settings, each chosen by a convergence run (design review, Convergence). The
calibrated x still misses 1/normal_g by up to 3.21e-4 (tt), because the
comparators' strobe kicks the OTA input node by an amount that follows their
decisions and not the forced trit; the model, which carries that kick,
predicts the miss (design review, finding 33, and `signoff/pending`). In the
forced frames the upper comparator sits on its threshold, and the way it
resolves moves x by more than the radix rows' limit. The settings tip it: the
converged convert runs read x 4.1e-4 above trtol 1's at tt and 2.8e-4 below
at ff_cold, and the line fit, rebuilt with that x, 0.31 and 0.00 LSB against
0.46 and 0.70 LSB. So x and the line fit do not converge at trtol 1; the
normal conversions' residues and codes do.

## Benches

Each bench runs at the five corners unless the table says otherwise. CPU time
is of one run on one thread, on the host of the third fresh-clone CI run of
2026-12-22: for model, model_mismatch and the two flows as that run printed
it, with up to eight runs sharing the 8 cores, and for the others at tt from
runs of the same night with two to nine runs at once. CPU time grows with the
load of the machine, and the host of the earlier runs took about twice as
long for the same work (the model bench 336 to 473 s a corner, the two flows
377 and 1,842 s).

| Bench | What it runs | Rows | CPU a run |
|---|---|---|---|
| convert | swecyc_adc with the column logic (one sequencer, one calibrator) in d_cosim: calibration, seventeen DC levels, power; 230 us at trtol 1 | dc_linearity_typical, dc_linearity, power, radix_error, zero_after_overload, overload_recovery | 603 s |
| calibrate | the forced pair and five levels, three mismatch samples at tt; 110 us at trtol 1, the radix from the calibrator's twin over the forced trits | radix_error_mismatch | about 300 s a sample |
| settle | full-scale, d = 0 and near-zero residue steps in amplify and hold, gear integration | residue_settling | 56 s |
| loop | loop gain in amplify, hold and common mode (Middlebrook) | pm_amplify, pm_hold, pm_common_mode | 28 s |
| startup | supply ramp from 0 V with clocks running | startup | 26 s |
| offset | zero input loaded, held and amplified, 20 mismatch samples at tt, KLU | offset, offset_spread | about 19 s a sample |
| comparator | both comparators' thresholds and decision time, 20 mismatch samples at tt | comparator_threshold, comparator_decision | 11 s |
| clkgen | phases and strobe, loaded by the switches and comparators | nonoverlap, early_lead | 16 s |
| switches | on-resistance over the passed level, the load phase's resets included | switch_time_constant | 24 s |
| model | block benches (capacitors, OTA transfer, loop, noise, comparators, the strobe's kick) at the corner, the transistors' converged residue transfer, then the model's 4096-point tone | sndr, sndr_stretch, model_match | 183 to 206 s |
| model_mismatch | block benches of one mismatch sample with the kick bench (5 warm-up cycles at tt), then the model's DNL by bisection, 40 samples at tt | dnl, missing_codes | 35 to 48 s a sample |
| logic_bench | four columns on one calibrator in Icarus against the model's vectors, one run | logic_bench | 3 s |
| logic_reset | reset of the sequencer and the calibrator in Icarus, bit by bit, one run | logic_reset | 1 s |
| logic_flow | the stock OpenROAD flow on swecyc_sequencer (sky130hd, slow and fast corners), one run | flow_route, the four slacks, sequencer_area | 200 s |
| calibrator_flow | the same flow on swecyc_calibrator for four columns, one run | calibrator_route and its four slacks | 806 s |

The planted faults rerun their rows: fault_circuit (early_lead, clkgen at
each corner), fault_circuit_model (sndr, model at each corner), fault_logic
(logic_bench), and in `signoff/core.toml` the layout fault (LVS).

The whole `.ci/run` in a fresh clone on 2026-12-22 (the third that day), with
an empty HOME, took 41 minutes of wall time on 8 cores and 168 minutes of one
thread (user plus sys of its process tree, read by `time`: 168.3 minutes),
within the 200-minute budget, while two converged convert runs shared the
machine. Of it, the model at five corners and again for its planted fault
printed 30.6 minutes, model_mismatch's 40 samples 28.1 and the two flows
16.8; the other 92.8 minutes are mostly convert at five corners and calibrate
in three samples.
The margin rests on the host: the second run of 2026-12-22, on the host of
the earlier runs and with convert at 160 us, took 342 minutes. The load
inflates CPU time: on that host the kick bench alone took 79 s, two at once
79 and 90 s, and eight at once 124 to 133 s.

## Use

Two commands set up and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make tb` | netlists the schematics, compiles the column logic, and runs the convert bench at `CORNER` (tt by default): calibration with the eight DC conversions made during the radix search, printing the codes, the line fit, the radix and the power whatever its rows, then leaving with the bench's status |
| `make test` | builds everything from source, runs the Python tests and `signoff run` on each configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR |

`make calibrate CORNER=ss` runs the forcing sequence and prints the radix that
the calibrator's bit-true twin finds over the forced trits.
`make model-sndr CORNER=ff` runs the model with the 20 kHz tone at a corner,
prints SNDR, SFDR and ENOB and draws the spectrum into `build/`. `make power
CORNER=tt` gives the power by block, outside CI, and `make flow` runs the
stock OpenROAD flow on the sequencer and on the calibrator into `build/flow`
(about 17 minutes of one thread, as the third fresh-clone run of 2026-12-22
printed it). `make datasheet-plots` redraws the datasheet's curves from the
last `make test`.
`signoff sim signoff/swecyc.toml BENCH --corner CORNER` runs one bench at one
corner. `make layout lvs pex` draws the core in Magic, matches it against its
leaves in netgen and simulates its extraction again; `make layout-png` redraws
the picture above. `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature and passive ranges, outside CI.

| Configuration | Kind | What it signs off |
|---|---|---|
| `signoff/swecyc.toml` | models | every specification row and the project's own rows, with the core extracted |
| `signoff/core.toml` | analog | swecyc_core alone: DRC in KLayout and Magic, LVS in netgen, the core's gain, the planted layout fault |
| `signoff/headroom.toml` | models | the OTA's device margins on the leaves' schematics, which extraction cannot probe |

The project needs `signoff`, the sign-off command of this machine, together
with ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with
its flow scripts under `FLOW_HOME`, Yosys and the SKY130 kit under `PDK_ROOT`;
the venv takes numpy, scipy, pytest and matplotlib from PyPI.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list `signoff/pending`,
which CI prints.
