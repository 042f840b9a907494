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
               |        +------------ sloop_core (drawn) -------------+  |
               +--------|-INV1--x--INV2--y--INV4--z    zg--INV5-------|--+
               |        |         \__Rf__/  |      |   |  \__Rf_b__/  |
               +--fb----|-INV3<-------------+      +---+              |
               |        |  y --20k-- yf, yg (detector filters)         |
               |        |  replica (between INV5's fingers) -- rep     |
               |        +--------------------------------------------+
               +--input_start: 1.0 pF, snubber, start-up boosters (rfin, yg)
   bias (constant gm, replica-set vbp) --> vbp to every PMOS, unit current to trim_dac
   trim_dac --> z                    rep, rfout --> comparator (preamplifier, StrongARM)
                                                   |  ^
                                                   q  cmp_clk <-- sloop_sar <-- clk, en, pd, rst_n
                                                   +----------------^  (done, trim[5:0] on pins)
```

## Blocks

| file | ports | contents |
|---|---|---|
| `ip/sloop_core.sp` | in fb yf yg z zg out rep vbp vdd vss | INV1 to INV5, Rf, Rf_b, the PMOS gate couplings and resistors, the replica and its 2 pF, the boosters' detector filters; the drawn block |
| `ip/input_start.sp` | in yf yg vbp pd vdd vss | input capacitor, snubber, proportional start-up boosters, the limiter bias held off by pd |
| `ip/bias.sp` | vbp ibias pd vdd vss | constant-gm generator with start-up, vbp set by a replica at the core's drain voltage, a headroom detector that holds vbp at vdd until the generator can regulate, power-down switches |
| `ip/trim_dac.sp` | d0 .. d5 ibias iout vdd vss | binary PMOS sources steered to z or a dump, fixed sink of 32 units |
| `ip/comparator.sp` | inp inn clk q pd vdd vss | resistor-loaded preamplifier (gain about 17) with a power-down switch on its bias, and StrongARM with an SR latch |
| `ip/sloop_front.sp` | rfin rfout d0 .. d5 cmp_clk cmp pd lg vdd vss | the IP, with kit buffers on the digital pins and the wire loads between blocks; pd powers the analog blocks down, lg is not wired yet |
| `rtl/sloop_sar.sv` | clk rst_n en pd cmp trim[5:0] cmp_clk done | SAR search and a registered comparator strobe, parked by pd (see the datasheet's power-down note) |

## Results

The tables below are the results tables of the CI run `make check` on commit b11e1f7,
2026-12-25, on a clean clone with an empty HOME, copied from that run's
`build/signoff/NAME/spec/table.md`. Every figure of a bench that holds the core comes from the
drawn core's extraction (Magic, capacitance only, its parallel fingers merged) with the other
blocks as schematics and their estimated wire loads; the block benches of the bias, the comparator and the DAC simulate those
blocks' schematics.
signoff's status column says "on the schematic" whenever any block of a run is a schematic; its
notes list the blocks simulated from their SPICE netlists, and sloop_core is not among them. The
worst case over the 27 points of each corner (three temperatures and three supplies) is shown
where a row runs at every point.

That run took 723 s on an otherwise idle machine with 8 cores, and its runs add up to about
4840 s (`tools/run_times.py`), with the three start-up decks of each corner side by side.

`signoff/sloop_front.toml`, verdict `SIGNOFF PASS`, with `signoff/pending` empty. The rows of
the model come from its own bench (`doc/model.md`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, 0.3 to 1.0 GHz, at typical | at least 14 | 19.8 | dB | tt | 19.8 | 19.8 | met on the schematic |
| gain at 0.9 GHz of the whole circuit after calibration | at least 12 | 17.151 | dB | ff_hot | 17.151 | 20.577 | met on the schematic |
| output offset after calibration, no mismatch | at most 20 | 0.73354 | mV | ff_hot | 0.53626 | 0.73354 | met on the schematic |
| S21, 0.3 to 1.0 GHz | at least 12 | 16.644 | dB | ff_hot temp=85 vdd=1.62 | 16.644 | 21.513 | met on the schematic |
| upper -3 dB edge of S21 | at least 1.5 | 2.0277 | GHz | ff_hot temp=85 vdd=1.62 | 2.0277 | 2.646 | met on the schematic |
| noise figure at 0.9 GHz, from .noise | at most 5 | 4.6613 | dB | ss_cold temp=85 vdd=1.62 | 2.8941 | 4.6613 | met on the schematic |
| S11, 0.3 to 1.0 GHz | at most -8 | -11.836 | dB | ff_hot temp=85 vdd=1.62 | -20.993 | -11.836 | met on the schematic |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 5.9314 |  | ss_cold temp=-40 vdd=1.98 | 5.9314 | 13.19 | met on the schematic |
| mu stability factor, 10 MHz to 10 GHz (any passive termination) | at least 1 | 1.8108 |  | ss_cold temp=85 vdd=1.62 | 1.8108 | 3.1801 | met on the schematic |
| phase margin of the active-feedback loop, input port open | at least 45 | 48.038 | deg | ss_cold temp=85 vdd=1.98 | 48.038 | 66.208 | met on the schematic |
| phase margin of the buffer's feedback loop, output port open | at least 45 | 68.076 | deg | ss_cold temp=27 vdd=1.98 | 68.076 | 81.428 | met on the schematic |
| settling of rfout - rep after the supply ramps, from zero nodes and from the bias's zero-current state | at most 1000 | 828.23 | ns | ss_cold | 456.52 | 828.23 | met on the schematic |
| calibration time from en to done, 10 MHz clock | at most 64 | 39 | cycles | tt | 39 | 39 | met on the schematic |
| output offset after calibration, 20 mismatch samples | at most 20 | 1.4366 | mV | tt sample 5 | 0.0092146 | 1.4366 | met on the schematic |
| output offset before calibration, 20 mismatch samples | no limit | 11.264 | mV | tt sample 1 | 0.37247 | 13.103 | measured on the schematic (stretch) |
| supply current, comparator idle | at most 11 | 8.9436 | mA | tt | 8.9436 | 8.9436 | met on the schematic |
| model against transistors, S21 at 0.9 GHz | at most 1 | 0.013247 | dB | ss_cold | 0.0088654 | 0.013247 | met on the schematic |
| IIP3, two tones at 1 GHz +/- 1 MHz, from the model | at least -12 | -25.275 | dBm | ss_cold | -25.275 | -19.057 | missed on the schematic (stretch) |
| share of 1000 model samples within 20 mV after calibration | no limit | 100 | % | tt | 100 | 100 | measured on the schematic (stretch) |
| failed checks of the SAR's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the SAR after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR setup slack at the slow corner, 5% derate | at least 0 | 58.216 | ns | tt | 58.216 | 58.216 | met |
| SAR hold slack at the slow corner, 5% derate | at least 0 | 0.9092 | ns | tt | 0.9092 | 0.9092 | met |
| SAR setup slack at the fast corner, 5% derate | at least 0 | 59.369 | ns | tt | 59.369 | 59.369 | met |
| SAR hold slack at the fast corner, 5% derate | at least 0 | 0.1011 | ns | tt | 0.1011 | 0.1011 | met |
| on-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| area of the drawn core | no limit | 43280 | um2 | the bounding box of sloop_core | 43280 | 43280 | measured (stretch) |
| largest S12, 0.3 to 1.0 GHz | no limit | -72.416 | dB | tt temp=-40 vdd=1.62 | -74.432 | -70.786 | measured on the schematic (stretch) |
| settling of rfout - rep with rfin started at vdd, supply up | at most 1000 | 933.17 | ns | ss_cold | 490.23 | 933.17 | met on the schematic |
| settling of rfout - rep after a 300 ns supply dip to 0 V, couplings charged | at most 1000 | 484.88 | ns | ss_cold | 394.02 | 484.88 | met on the schematic |
| on and off transitions of each input booster from zero nodes, the bias's zero-current state and rfin at vdd, worst case, 50 ps step | at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| on and off transitions of each input booster after the 300 ns supply dip, worst booster, 50 ps step | at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| least margin of the input boosters' detectors to their trips at rest, at the gate | at least 30 | 55.337 | mV | ss_cold | 55.337 | 94.094 | met on the schematic |
| least margin of the input boosters' detectors to their trips at rest, 20 mismatch samples | at least 30 | 63.371 | mV | tt sample 19 | 63.371 | 76.216 | met on the schematic |
| mean of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 60.216 | mV | tt temp=85 vdd=1.62, mean of 20 samples | 60.216 | 60.216 | met on the schematic |
| sigma of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 2.9446 | mV | tt temp=85 vdd=1.62, sigma of 20 samples | 2.9446 | 2.9446 | met on the schematic |
| mean of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 53.827 | mV | ss_cold temp=-40 vdd=1.62, mean of 20 samples | 53.827 | 53.827 | met on the schematic |
| sigma of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 3.0449 | mV | ss_cold temp=-40 vdd=1.62, sigma of 20 samples | 3.0449 | 3.0449 | met on the schematic |
| mean of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 67.098 | mV | ff_hot temp=85 vdd=1.62, mean of 20 samples | 67.098 | 67.098 | met on the schematic |
| sigma of the source booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 2.9449 | mV | ff_hot temp=85 vdd=1.62, sigma of 20 samples | 2.9449 | 2.9449 | met on the schematic |
| mean of the fine source booster's detector margin at yg, 20 mismatch samples at its worst point | at least 75 | 84.458 | mV | ss_cold temp=-40 vdd=1.62, mean of 20 samples | 84.458 | 84.458 | met on the schematic |
| sigma of the fine source booster's detector margin at yg, 20 mismatch samples at its worst point | at most 10 | 9.3583 | mV | ss_cold temp=-40 vdd=1.62, sigma of 20 samples | 9.3583 | 9.3583 | met on the schematic |
| mean of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 79.306 | mV | tt temp=27 vdd=1.98, mean of 20 samples | 79.306 | 79.306 | met on the schematic |
| sigma of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 3.887 | mV | tt temp=27 vdd=1.98, sigma of 20 samples | 3.887 | 3.887 | met on the schematic |
| mean of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 62.564 | mV | ss_cold temp=-40 vdd=1.98, mean of 20 samples | 62.564 | 62.564 | met on the schematic |
| sigma of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 3.7911 | mV | ss_cold temp=-40 vdd=1.98, sigma of 20 samples | 3.7911 | 3.7911 | met on the schematic |
| mean of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at least 52.5 | 94.091 | mV | ff_hot temp=85 vdd=1.98, mean of 20 samples | 94.091 | 94.091 | met on the schematic |
| sigma of the sink booster's detector margin, 20 mismatch samples at the corner's worst point | at most 5 | 4.1276 | mV | ff_hot temp=85 vdd=1.98, sigma of 20 samples | 4.1276 | 4.1276 | met on the schematic |
| largest input booster current at rest, off-state leakage of its output device | at most 3000 | 703.66 | nA | ff_hot | 3.2084e-05 | 703.66 | met on the schematic |
| largest supply current over a 100 us supply ramp from 0 to 1.98 V, en low | at most 11 | 9.2538 | mA | tt | 9.2538 | 9.2538 | met on the schematic |
| largest supply current over a 100 us supply ramp from 0 to 1.98 V, en low, every corner | no limit | 9.2538 | mA | tt | 6.8095 | 12.521 | measured on the schematic (stretch) |
| bias generator start-up from its zero-current state, supply held | at most 500 | 404.84 | ns | ss_cold | 151.9 | 404.84 | met on the schematic |
| comparator resolution of 1 mV, clock edge to q, fed through the real source impedances | at most 20 | 0.8 | ns | ss_cold | 0.44 | 0.8 | met on the schematic |
| comparator trip point with its kickback, fed through 30 and 400 Ohm | at most 3 | 0.0012207 | mV | tt | 0.0012207 | 0.0012207 | met on the schematic |
| comparator input-referred offset sigma at 0.77 V common mode, 20 mismatch samples | at most 1 | 0.53218 | mV | tt, sigma of 20 samples | 0.53218 | 0.53218 | met on the schematic |
| largest step error of the trim DAC over its 64 codes | at most 0.5 | 3.8584e-07 | LSB | tt | 1.5896e-08 | 3.8584e-07 | met on the schematic |
| IIP3 of the transistors, two tones at 1 GHz +/- 1 MHz, whole circuit | at least -12 | -22.968 | dBm | tt | -22.968 | -22.968 | missed on the schematic (stretch) |
| model against transistors, two-tone IIP3 at 1 GHz +/- 1 MHz | at most 1 | 0.25554 | dB | tt | 0.25554 | 0.25554 | met on the schematic |
| supply current with pd high, 10 us after pd rose from the operating point | at most 1 | 0.057622 | uA | tt | 0.057622 | 0.057622 | met on the schematic |
| supply current with pd high, 10 us after pd rose from the operating point, every corner | no limit | 0.057622 | uA | tt | 0.040179 | 25.423 | measured on the schematic (stretch) |
| pd falling to rfout - rep within 2 mV of its final value, after a long power-down, code held | at most 1000 | 883.44 | ns | ss_cold | 502.27 | 883.44 | met on the schematic |
| output offset with the calibrated code held, 1 us after a 0.5 us power-down, 20 mismatch samples | at most 20 | 1.8357 | mV | tt sample 4 | 0.0242 | 1.8357 | met on the schematic |
| output offset after a calibration that pd interrupted during the search | at most 20 | 0.73414 | mV | ff_hot | 0.53743 | 0.73414 | met on the schematic |
| done low at the end of a calibration that pd interrupted during the search | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| code at 000000 or 111111 after a calibration that pd interrupted during the search | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| output offset after a calibration whose en rose while pd was high from power-up | at most 20 | 0.73413 | mV | ff_hot | 0.53743 | 0.73413 | met on the schematic |
| done low at the end of a calibration whose en rose while pd was high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| code at 000000 or 111111 after a calibration whose en rose while pd was high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comparator strobes while pd is high after en rose | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

`signoff/crossings.toml`, transistors and passives on opposite corners (ss with low resistors and
capacitors, ff with high ones), verdict `SIGNOFF PASS`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, 0.3 to 1.0 GHz, passives against transistors | at most -8 | -9.3023 | dB | ff_high temp=85 vdd=1.62 | -18.87 | -9.3023 | met on the schematic |
| phase margin of the active-feedback loop, input port open, passives against transistors | at least 45 | 46.62 | deg | ss_low temp=85 vdd=1.98 | 46.62 | 67.557 | met on the schematic |
| upper -3 dB edge of S21, passives against transistors | at least 1.5 | 1.5257 | GHz | ff_high temp=85 vdd=1.62 | 1.5257 | 3.0602 | met on the schematic |
| noise figure at 0.9 GHz, from .noise, passives against transistors | at most 5 | 4.9524 | dB | ff_high temp=85 vdd=1.62 | 2.8388 | 4.9524 | met on the schematic |

`signoff/sloop_core.toml`, the drawn core alone, verdict `SIGNOFF PASS` (DRC in KLayout and
Magic, LVS, extraction and the rows below):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 0.9 GHz of the drawn core alone, loops closed, biased by the bias block | at least 12 | 17.877 | dB | ff_hot | 17.877 | 21.297 | met |
| area of the drawn core | no limit | 43280 | um2 | the bounding box of sloop_core | 43280 | 43280 | measured (stretch) |

At typical the whole circuit calibrates in 39 cycles, leaves 0.54 mV of offset without mismatch,
and then amplifies by 19.6 dB at 0.9 GHz while drawing 8.94 mA (6.26 mA at ss_cold and 12.47 mA
at ff_hot, where the specification sets no limit). Over the 20 mismatch samples the offset at
rfout is 6.79 mV RMS before trim and 0.79 mV RMS after it, at most 1.44 mV; two samples end
above where they began, each of which began within one trim step. The trim step is 1.15 mV (0.86
to 1.34 mV over the corners) and the range +/-37 mV at typical, +/-28 mV at ss_cold. The
comparator's own offset is 0.53 mV sigma. Over a slow supply ramp the largest supply current is
the operating current at 1.98 V (9.25 mA at tt, row `idd_ramp`), and each start-up booster's
detector margin has its mean at least 6.5 sigma above 30 mV at every corner's worst point.

With `pd` high the circuit draws 0.058 uA at tt (25 uA of PMOS leakage at ff_hot), and after a long
power-down rfout - rep is back within 2 mV of its held-code value in at most 883 ns (ss_cold); the
offset with the held code is at most 1.84 mV over the 20 samples (`doc/power_down.md`).

The tightest margins are the start-up with rfin started at vdd at ss_cold (933 ns against 1000),
the active-loop margin (48.0 degrees at ss_cold, 85 C, 1.98 V, and 46.6 at the ss crossing) and NF
(4.66 dB at ss_cold, 85 C, 1.62 V, and 4.95 dB at the ff crossing). The two-tone IIP3 at
1 GHz +/- 1 MHz is -22.9 dBm on the extracted core at tt (`make iip3`, `doc/iip3_sweep.md`), short
of the -12 dBm stretch row, and the model's two-tone IIP3 lies within 0.4 dB of the transistors'
at every corner (`doc/model.md`). The model's S21 is within 0.014 dB of the
transistors' at every corner, and 100 % of its 1000 offset samples end within 20 mV after
calibration at every corner. Start-up also settles within 1 us at every crossed point, the slowest
being 914 ns at ff with high passives, -40 C, 1.62 V on the extracted core (`doc/crossings.md`,
run outside CI on commit 4d52ab2).
How the extracted margins were reached is in `doc/extracted_margins.md`, the crossed corners in
`doc/crossings.md`, and the design review in `doc/design_review.rst`. Its covering runs in
`doc/review_runs.md` were made again on the schematic at commit aed36b2.

## Layout

The core is drawn by `layout/sloop_core.py`, which parses `ip/sloop_core.sp`, has Magic's device
generators draw each distinct transistor, resistor and MIM capacitor once, and places and wires
them with gdstk. NMOS devices form the lower row and PMOS the upper one, with the signal nets on
metal 4 between the rows and the gate and supply nets above the PMOS row. INV1 and INV2 abut at
x, the replica's single fingers sit between INV5's four pieces in both rows, and each
inverter's coupling capacitors and gate resistor stand over its own column. Source and drain
stripes stay in local interconnect with metal only under narrow bars, which keeps the finger
wiring's capacitance on x and y low. The GDS is built by `make build` and never committed.

![layout of sloop_core](doc/plots/layout.png)

`signoff/sloop_core.toml` (kind analog) checks the drawn core: DRC in KLayout and Magic, LVS,
extraction, S21 of the core alone at 0.9 GHz and its area. Every transistor bench of
`signoff/sloop_front.toml` and `signoff/crossings.toml` simulates Magic's extraction of it, with
capacitance only, after `layout/merge_fingers.py` has written each group of parallel fingers as one
instance with m and mult; that netlist gives the same figures in half the time
(`doc/merged_fingers.md`). The other blocks are still schematics with estimated wire loads.

## Sign-off

The project is signed off by `signoff`, the tested sign-off command installed on the build
machine (`signoff help`). It is a tool that this project needs and does not contain. It runs the
benches at the typical, slow and fast corners, with a fixed-seed mismatch run where matching
matters, and holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, stand in
`signoff/pending`, which every run prints.

## Use

Two commands do all the work. Both install the Python packages that the project imports
(`requirements.txt`) before anything else.

| command | what it does |
|---|---|
| `make results` | builds the logic image, the sizing tables and the layout, runs every configuration in `signoff/` and prints the results tables |
| `make check` | builds, runs the tests, then `signoff run` on every configuration; this is what CI runs |

Recorded runs outside CI: `make review-runs` (the covering runs of the design review,
`doc/review_runs.md`), `make crossings` (the block benches with transistors and passives on
opposite corners, `doc/crossings.md`), `make iip3` and `make buffer-iip3` (two-tone
level sweeps at tt on the extracted core, of the whole IP and of its buffer alone,
`doc/iip3_sweep.md`) and `make large-signal`, which is `make p1db`, `make supply-rejection` and
`make blocker` (input P1dB, supply rejection and blocker recovery at tt on the extracted core,
`doc/large_signal.md`); `TITLE=...` names the section that a run writes. The inrush curve of a
slow supply ramp comes from the `ramp` bench, which CI runs (`doc/inrush.md`). `make layout-picture`
renews `doc/plots/layout.png`, and `make datasheet-plots` and `make datasheet-table` renew the
datasheet's plots and results table (`doc/datasheet.md`) from the run folders of a whole
`signoff run`.

Tools used where they are installed: ngspice 45 with its d_cosim model and vlnggen, Verilator,
Icarus Verilog, Yosys, Magic, KLayout, OpenROAD-flow-scripts (`$FLOW_HOME`) and the SKY130 kit
(`$PDK_ROOT`).

## Files

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block |
| `layout/` | the gdstk script of the core, the Magic script that draws its devices, the picture script |
| `rtl/` | the SAR and its co-simulation wrapper |
| `rtl/tb/` | the SAR's self-checking testbench with its behavioural front model, the reset test, and their Icarus runners |
| `benches/` | ngspice decks and the scripts that compute their figures |
| `model/` | the behavioural model, its bench and the decks of its block simulations |
| `tools/` | gm/ID, fT and delay tables built from the kit |
| `flow/` | OpenROAD-flow-scripts configuration and the script that runs it |
| `signoff/` | the configurations (the IP, the drawn core, the crossed corners), the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `doc/` | datasheet, model record, design review, covering runs, recorded sweeps, design-failure notes and plots |
