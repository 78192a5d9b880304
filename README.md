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
            | swecyc_sequencer (SystemVerilog): frames, forcing,    |
            | radix search, weights, code rebuild                   |
            +--+--------------------------------------------------+-+
               | load force force_up                              | code radix cal_done cal_error
```

The leaf cells are xschem schematics in `xschem/`; `spice/swecyc_core.spice`
and `spice/swecyc_adc.spice` join them. The sequencer is
`rtl/swecyc_sequencer.sv` and runs inside ngspice through d_cosim with Icarus.

## Results

Every figure below is from the schematic (leaf cells with junction areas and
estimated wire loads), made by `make test` (`signoff run signoff/swecyc.toml`)
in a fresh clone on 2026-12-20, whose last line was SIGNOFF OPEN. No row is
extracted yet, and the model and logic rows have nothing built yet. A figure
over corners is the worst of the five corners (tt, ss, ss_hot, ff, ff_cold).

| Row | Limit | Figure | From | Bench |
|---|---|---|---|---|
| dc_linearity_typical | at most 3 LSB from the best-fit line, tt | 0.00 LSB | schematic | convert, tt |
| dc_linearity | at most 3 LSB, every corner | 0.73 LSB at ss | schematic | convert, each corner |
| power | at most 0.7 mW, tt | 0.249 mW | schematic | convert, tt |
| residue_settling | at most 0.5 mV at 330 ns, every corner | 0.29 mV at ff_cold | schematic | settle, each corner |
| pm_amplify | at least 60 degrees, every corner | 84.4 degrees at ff_cold | schematic | loop, each corner |
| pm_hold | at least 60 degrees, every corner | 79.3 degrees at ff_cold | schematic | loop, each corner |
| pm_common_mode | at least 60 degrees, every corner | 89.1 degrees at ff_cold | schematic | loop, each corner |
| startup | at most 20 mV, every corner | 6.6 mV at ff | schematic | startup, each corner |
| offset | at most 8 LSB, each of 20 samples | 7.50 LSB (sample 15) | schematic | offset, tt, 20 mismatch samples |
| sndr | at least 57 dB, every corner | not built | model | pending |
| sndr_stretch | at least 59 dB (stretch) | not built | model | pending |
| model_match | at most 1.5 mV | not built | model | pending |
| dnl | at most 0.5 LSB, 40 samples | not built | model | pending |
| missing_codes | none, 40 samples | not built | model | pending |
| logic_bench, logic_reset | no failure, no unknown output | not built | logic | pending |
| flow_route and four slacks | no violation, no negative slack | not built | logic | pending |

Rows of the project's own, from the design reviews, in the same run:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| ota_headroom | at least 50 mV above saturation | 59.7 mV at ff (79.6 at ss, 76.3 at ss_hot) | ota_op, each corner |
| switch_time_constant | at most 4 ns | 3.32 ns at ss_hot | switches, each corner |
| nonoverlap | at least 2 ns | 2.42 ns at ff_cold | clkgen, each corner |
| early_lead | at least 1 ns | 1.25 ns at ff_cold | clkgen, each corner |
| comparator_decision | at most 5 ns, 10 mV overdrive | 1.52 ns at ss | comparator, each corner |
| zero_after_overload | at most 1 LSB | 0.13 LSB at ss | convert, each corner |

The convert bench also prints the calibrated radix and the radix measured from
the held residues of the two forced conversions. At tt both give G = 2.0001,
within 3e-6 (`signoff sim signoff/swecyc.toml convert --corner tt`).

CPU time of one convert run, from `signoff sim` on 2026-12-20:

| Corner | Minutes of one thread |
|---|---|
| tt | 10.8 with the machine otherwise idle, 14.4 with four other runs |
| ss | 14.1 with other runs |
| ss_hot | 14.2 with other runs |
| ff | 13.4 with other runs |
| ff_cold | 21.7 with other runs, over the 20-minute budget; not yet timed alone |

## Use

Two commands set up and check everything on a fresh machine:

| Command | What it does |
|---|---|
| `make tb` | netlists the schematics, compiles the sequencer, and runs the convert bench at `CORNER` (tt by default): calibration, then the eight DC conversions, printing the codes, the line fit, the radix and the power |
| `make test` | builds everything from source, runs the Python tests and `signoff run` on each configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR |

`make calibrate CORNER=ss` runs the forcing sequence alone and prints the
radix. `signoff sim signoff/swecyc.toml BENCH --corner CORNER` runs one bench
at one corner.

The project needs `signoff`, the sign-off command of this machine, together
with ngspice 45, xschem, Icarus Verilog and the SKY130 kit under `PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list `signoff/pending`,
which CI prints.
