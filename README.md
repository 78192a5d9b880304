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

RESULTS_TABLE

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
