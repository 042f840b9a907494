# sloop-front

sloop-front is a self-calibrating, inductorless wideband LNA for the sub-GHz radio of a wireless
microcontroller, built from SKY130 1.8 V devices. Its gain stage is a transconductance inverter
cascaded into a resistive-feedback transimpedance inverter (a Cherry-Hooper pair), with a small
third inverter that feeds the output back to the input for peaking and input match. A second
inverter pair with low-resistance feedback drives the 50 Ohm load. When `en` rises, a 6-bit SAR
trims a current into the buffer until the output sits on a replica inverter's trip point, which
keeps the buffer centred for headroom and linearity.

Every inverter carries a defined current. Its NMOS gate is driven at DC by the signal chain, and
its PMOS is a current source biased from a constant-gm generator, with its gate coupled to the
signal through MIM. The generator sets vbp with a replica inverter whose drain sits at the core's
own drain voltage.

```
 50 ohm --||-- rfin                                             rfout --||-- 50 ohm
               |                                                  |
               +--INV1--x--INV2--y--INV4--z    zg--INV5-----------+
               |         \__Rf__/          |   |    \__Rf_b__/ (rfout to z)
               +--fb--INV3<-- y            +---+
               +--start-up boosters (y)    iout <-- trim_dac <-- trim[5:0]
   bias (constant gm, replica-set vbp) --> vbp to every PMOS, unit current to trim_dac
   replica (INV5 fingers) -- rep (2 pF MIM) --> comparator <-- rfout
                                                   |  ^
                                                   q  cmp_clk <-- sloop_sar <-- clk, en, rst_n
                                                   +----------------^  (done, trim[5:0] on pins)
```

## Results

RESULTS_TABLE

## Sign-off

The project is signed off by `signoff`, the tested sign-off command installed on the build
machine (`signoff help`). It is a tool that this project needs and does not contain. It runs the
benches at the typical, slow and fast corners, with a fixed-seed mismatch run where matching
matters, and holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, stand in
`signoff/pending`, which every run prints.

## Use

Two commands do all the work, after the set-up that `.ci/run` performs (Python packages numpy,
scipy, matplotlib, gdstk and pytest):

| command | what it does |
|---|---|
| `make results` | builds the logic image and the sizing tables, runs every configuration in `signoff/` and prints the results table |
| `make check` | builds, runs the tests, then `signoff run` on every configuration; this is what CI runs |

`make review-runs` runs the covering runs of the design review outside CI and writes
`doc/review_runs.md`.

Tools used where they are installed: ngspice 45 with its d_cosim model and vlnggen, Verilator,
Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`) and the SKY130 kit (`$PDK_ROOT`).

## Files

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block |
| `rtl/` | the SAR and its co-simulation wrapper |
| `benches/` | ngspice decks, the scripts that compute their figures, the SAR bench and reset test |
| `tools/` | gm/ID, fT and delay tables built from the kit |
| `flow/` | OpenROAD-flow-scripts configuration and the script that runs it |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | design review, covering runs and design-failure notes |
