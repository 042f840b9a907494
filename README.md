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

The table below is the results table of the CI run `make check` (`signoff run
signoff/sloop_front.toml`) on commit bcfcfd1, 2026-12-24, copied from that run's
`build/signoff/sloop_front/spec/table.md`. Every analog figure comes from the schematic, with
estimated wire loads; the core is not drawn yet. The verdict of that run was `SIGNOFF OPEN`: the
model's S21 row has no bench yet and stands in `signoff/pending`, with the parts not built yet.
The worst case over the 27 points of each corner (three temperatures and three supplies) is
shown where a row runs at every point.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, 0.3 to 1.0 GHz, at typical | at least 14 | 21.425 | dB | tt | 21.425 | 21.425 | met on the schematic |
| gain at 0.9 GHz of the whole circuit after calibration | at least 12 | 18.449 | dB | ff_hot | 18.449 | 22.372 | met on the schematic |
| output offset after calibration, no mismatch | at most 20 | 1.3756 | mV | ff_hot | 0.10864 | 1.3756 | met on the schematic |
| S21, 0.3 to 1.0 GHz | at least 12 | 18.083 | dB | ff_hot temp=85 vdd=1.62 | 18.083 | 23.309 | met on the schematic |
| upper -3 dB edge of S21 | at least 1.5 | 2.1529 | GHz | ff_hot temp=85 vdd=1.62 | 2.1529 | 2.7454 | met on the schematic |
| noise figure at 0.9 GHz, from .noise | at most 5 | 4.4415 | dB | ss_cold temp=85 vdd=1.62 | 2.7484 | 4.4415 | met on the schematic |
| S11, 0.3 to 1.0 GHz | at most -8 | -10.838 | dB | ff_hot temp=85 vdd=1.62 | -16.986 | -10.838 | met on the schematic |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 4.6567 |  | ss_cold temp=-40 vdd=1.98 | 4.6567 | 10.841 | met on the schematic |
| mu stability factor, 10 MHz to 10 GHz (any passive termination) | at least 1 | 1.9613 |  | ss_cold temp=85 vdd=1.62 | 1.9613 | 3.2434 | met on the schematic |
| phase margin of the active-feedback loop, input port open | at least 45 | 49.113 | deg | ss_cold temp=85 vdd=1.98 | 49.113 | 66.76 | met on the schematic |
| phase margin of the buffer's feedback loop, output port open | at least 45 | 63.844 | deg | ss_cold temp=27 vdd=1.98 | 63.844 | 77.937 | met on the schematic |
| settling of rfout - rep after the supply ramps, from zero nodes and from the bias's zero-current state | at most 1000 | 762.63 | ns | ss_cold | 342.36 | 762.63 | met on the schematic |
| calibration time from en to done, 10 MHz clock | at most 64 | 39 | cycles | tt | 39 | 39 | met on the schematic |
| output offset after calibration, 20 mismatch samples | at most 20 | 8.6711 | mV | tt sample 12 | 0.15642 | 8.6711 | met on the schematic |
| output offset before calibration, 20 mismatch samples | no limit | 0.23467 | mV | tt sample 1 | 0.037714 | 10.309 | measured on the schematic (stretch) |
| supply current, comparator idle | at most 11 | 8.7425 | mA | tt | 8.7425 | 8.7425 | met on the schematic |
| model against transistors, S21 at 0.9 GHz | at most 1 |  | dB |  |  |  | not measured |
| IIP3, two tones at 1 GHz +/- 1 MHz, from the model | at least -12 |  | dBm |  |  |  | not measured (stretch) |
| share of 1000 model samples within 20 mV after calibration | no limit |  | % |  |  |  | not measured (stretch) |
| failed checks of the SAR's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the SAR after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR setup slack at the slow corner, 5% derate | at least 0 | 57.547 | ns | tt | 57.547 | 57.547 | met |
| SAR hold slack at the slow corner, 5% derate | at least 0 | 0.9032 | ns | tt | 0.9032 | 0.9032 | met |
| SAR setup slack at the fast corner, 5% derate | at least 0 | 59.253 | ns | tt | 59.253 | 59.253 | met |
| SAR hold slack at the fast corner, 5% derate | at least 0 | 0.0989 | ns | tt | 0.0989 | 0.0989 | met |
| on-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| area of the drawn core | no limit |  | um2 |  |  |  | not measured (stretch) |
| settling of rfout - rep with rfin started at vdd, supply up | at most 1000 | 740.63 | ns | ss_cold | 570.53 | 740.63 | met on the schematic |
| settling of rfout - rep after a 300 ns supply dip to 0 V, couplings charged | at most 1000 | 439 | ns | ss_cold | 353 | 439 | met on the schematic |
| bias generator start-up from its zero-current state, supply held | at most 500 | 390.78 | ns | ss_cold | 152.91 | 390.78 | met on the schematic |
| comparator resolution of 1 mV, clock edge to q, fed through the real source impedances | at most 20 | 4.5 | ns | ss_cold | 1.06 | 4.5 | met on the schematic |
| comparator trip point with its kickback, fed through 30 and 400 Ohm | at most 3 | 0.045166 | mV | ff_hot | 0.030518 | 0.045166 | met on the schematic |
| largest step error of the trim DAC over its 64 codes | at most 0.5 | 3.8584e-07 | LSB | tt | 1.5896e-08 | 3.8584e-07 | met on the schematic |

At typical the whole circuit calibrates in 39 cycles, leaves 0.53 mV of offset without mismatch
and at most 8.7 mV over 20 mismatch samples, and then amplifies by 21.1 dB at 0.9 GHz while
drawing 8.74 mA (6.2 mA at ss_cold and 12.2 mA at ff_hot, where the specification sets no
limit). The trim step is 1.15 mV (0.89 to 1.34 mV over the corners) and the range
+/-37 mV at typical, 29 mV at ss_cold. The covering runs of the design review are in
`doc/review_runs.md`, and the review itself in `doc/design_review.rst`.

## Sign-off

The project is signed off by `signoff`, the tested sign-off command installed on the build
machine (`signoff help`). It is a tool that this project needs and does not contain. It runs the
benches at the typical, slow and fast corners, with a fixed-seed mismatch run where matching
matters, and holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, stand in
`signoff/pending`, which every run prints.

## Use

Two commands do all the work, after the set-up that `.ci/run` performs (the Python packages numpy
and pytest, which the benches and tests import):

| command | what it does |
|---|---|
| `make results` | builds the logic image and the sizing tables, runs every configuration in `signoff/` and prints the results table |
| `make check` | builds, runs the tests, then `signoff run` on every configuration; this is what CI runs |

`make review-runs` runs the covering runs of the design review outside CI and writes
`doc/review_runs.md`. Two more recorded sweeps run outside CI: `make crossings` runs the block
benches with transistors and passives on opposite corners (`doc/crossings.md`), and `make iip3`
runs the two-tone level sweep at tt (`doc/iip3_sweep.md`). `TITLE=...` names the section that a
run writes.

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
