# sloop-front datasheet

sloop-front is a self-calibrating, inductorless wideband LNA for the sub-GHz radio of a wireless
microcontroller, built from SKY130 1.8 V devices. It gives 14 dB or more of S21 from 0.3 to
1.0 GHz at typical, with a 50 Ohm input match and a noise figure under 5 dB at 0.9 GHz, and
drives a 50 Ohm load. The gain stage is a Cherry-Hooper pair of inverters with a small third
inverter feeding back to the input for peaking and match, followed by a low-resistance-feedback
inverter buffer. When `en` rises, a 6-bit SAR trims a current into the buffer until the output
sits on a replica inverter's trip point, which keeps the buffer centred for headroom and
linearity. The comparator is clocked only during this calibration.

## Block diagram

```
 source --||-- rfin                                              rfout --||-- load
   50 ohm      |        +------------- sloop_core ---------------+  |        50 ohm
               +--------|-INV1--x--INV2--y--INV4--z   INV5-------|--+
               |        |         \__Rf__/  |     |   \__Rf_b__/ |
               +--------|-INV3<-------------+     |              |
               |        |  replica -- rep         |              |
               |        +---------------------------------------+
               +--input_start (input capacitor, snubber, start-up boosters)
                                                  |
   bias (constant gm) --> vbp, ibias --> trim_dac +--> z
                                      d0..d5 --^
   rfout, rep --> comparator --> cmp                 cmp_clk
                                  |                     ^
                                  +--> sloop_sar -------+--> trim[5:0] = d5..d0, done
                                         ^  clk, rst_n, en, pd
```

Every inverter carries a defined current. Its NMOS gate is driven at DC by the signal chain, and
its PMOS is a current source set by the constant-gm bias, with its gate coupled to the signal
through MIM. The trim current enters at `z`, outside the input loop, so the DAC never loads the
RF input.

## Pins

The analog IP, `sloop_front`:

| name | direction | domain | description |
|---|---|---|---|
| rfin | input | RF | LNA input, AC-coupled from the 50 Ohm source |
| rfout | output | RF | LNA output, AC-coupled to the 50 Ohm load |
| d0 .. d5 | input | digital, vdd | trim code with d0 as its least significant bit (a higher code lowers rfout) |
| cmp_clk | input | digital, vdd | comparator strobe, held low outside calibration |
| cmp | output | digital, vdd | comparator decision, high when rfout is above rep at the strobe |
| pd | input | digital, vdd | power-down of the analog blocks, high-active; tie it to `pd` of sloop_sar |
| lg | input | digital, vdd | reserved for the low-gain mode, which is not built yet; it reaches only its kit buffer, and must be tied low |
| vdd | supply | | 1.62 to 1.98 V |
| vss | ground | | |

The SAR logic, `sloop_sar`:

| name | direction | domain | description |
|---|---|---|---|
| clk | input | digital, vdd | calibration clock, 10 MHz |
| rst_n | input | digital, vdd | asynchronous reset, active low, which sets the code to 100000 with done and cmp_clk low |
| en | input | digital, vdd | a rising edge starts one calibration; low drops done and holds the code |
| pd | input | digital, vdd | power-down; high parks an unfinished calibration with cmp_clk low, which restarts when pd falls |
| cmp | input | digital, vdd | from `cmp` of sloop_front |
| trim[5:0] | output | digital, vdd | trim code, to d5 .. d0; held after calibration |
| cmp_clk | output | digital, vdd | registered comparator strobe, to `cmp_clk` of sloop_front |
| done | output | digital, vdd | high once bit 0 is decided |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source and load | 50 Ohm |
| input and output couplings | 300 pF each, external (see the start-up note) |
| calibration clock | 10 MHz |

The corners of every figure are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors
and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The AC, noise and
stability rows also run at -40, 27 and 85 C and at 1.62, 1.80 and 1.98 V within each corner.

## Main figures

The results table is generated from the reports of `signoff run` by `doc/datasheet_table.py`
(`make datasheet-table`) and stands in [datasheet_table.md](datasheet_table.md). It holds every
row of `signoff/sloop_front.toml`, `signoff/sloop_core.toml` and `signoff/crossings.toml` with
its limit, its worst figure, the corner and point where that occurs and the source of the
figure. It names the configuration, the commit and the date of each run.

Every row whose bench holds the core runs on Magic's extraction of the drawn core (capacitance
only), with the bias, trim DAC, comparator and input start-up blocks as schematics with their
estimated wire loads. The block benches of the bias, the comparator and the DAC simulate those
blocks' schematics, and the SAR rows come from its RTL and its OpenROAD flow. The table's source
column says which applies to each row.

The rows `model_s21`, `iip3` and `offset_yield` come from the behavioural model, whose bench
simulates the blocks at each corner on the extracted core. `doc/model.md` describes it, gives its
figures at each corner and holds it against the transistors.

## Typical curves

The curves below are drawn by `doc/plots/make_plots.py` (`make datasheet-plots`) from the files
that the benches leave in their run folders, and `doc/plots/sources.md` lists the run folder of
each curve. Each corner is shown at its own supply and temperature.

![S21 against frequency](plots/s21.png)

S21 at tt, ss_cold and ff_hot, from the `sp` bench, with the extracted core. The dashed line is
the specification's 12 dB over 0.3 to 1.0 GHz.

![S11 against frequency](plots/s11.png)

S11 at the same corners, from the same runs, with the specification's -8 dB over 0.3 to 1.0 GHz.

![NF against frequency](plots/nf.png)

Noise figure from .noise, swept by the `noise` bench from 100 MHz to 3 GHz, with the extracted
core and the comparator idle. The dots are the 0.9 GHz figure that the `nf` row judges, and the
triangle marks the specification's 5 dB there.

![Calibration at tt](plots/calibration.png)

Calibration at tt from the `chain` bench (whole circuit, SAR in co-simulation, extracted core).
The window starts 1 us before the first strobe, after start-up, and ends where the test tone
begins. Grey lines are the six strobes and the dashed line is `done`.

![Offset before and after trim](plots/offset.png)

Output offset |rfout - rep| before and after trim over the 20 mismatch samples at tt, rows
`offset_pre` and `offset`, from the `chain` bench with the extracted core.

The curves and the table in this revision come from the CI run (`make check`) of commit b11e1f7
on 2026-12-25, on a clean clone with an empty HOME.

## Layout

![Layout of sloop_core](plots/layout.png)

The core (the five inverters, the replica, their couplings and feedback resistors) is drawn and
measures 339.2 x 127.6 um, 43280 um2 (row `area` of `signoff/sloop_core.toml`). NMOS devices form
the lower row and PMOS the upper one, with the signal nets on metal 4 between them. The SAR is
placed and routed on its own by OpenROAD-flow-scripts (`flow/`). The bias, the trim DAC, the
comparator and the input start-up network are not drawn yet, and their wire loads in the benches
are estimates. The picture is made by `make layout-picture` from the GDS that
`layout/sloop_core.py` builds.

## Application notes

### Power-up and enable

`en` may rise only once vdd has reached 1.62 V. The SAR then waits 12 clock cycles after its
two-flop synchroniser, which covers start-up, so `en` can rise as soon as the supply is in
range. Start-up settles within the 1 us of the `startup` row, from all-zero nodes and from the
bias's zero-current state (see the table for the worst corner).

Start-up within 1 us needs input and output couplings of at most 300 pF. With 1 nF couplings no
case rings, but start-up took 1529 ns at tt and 1307 ns at ff_hot and had not settled when the run ended
2300 ns after its start at ss_cold, because the
boosters' 1 to 2 mA needs 400 to 800 ns to charge the input coupling. Those figures come from
the startup testbench run outside CI on the schematic with estimated wire loads
(`doc/startup_sources.md`), which also shows that sources of 25 and 100 Ohm settle within 1 us.
Those runs predate the larger fine mirror of the start-up boosters and have not been repeated.

Start-up also settles within 1 us with transistors and passives on opposite corners, at -40
and 85 C and at 1.62 and 1.98 V. The slowest such case, ff with high resistors and capacitors
at -40 C and 1.62 V, takes 914 ns on the extracted core (`doc/crossings.md`, run outside CI on
commit 4d52ab2).

### Supply

The bias holds every core PMOS off until the supply is high enough for its constant-gm loop to
regulate, at 1.48 V at tt and 1.40 to 1.57 V over the corners and crossings (`doc/inrush.md`).
Below that the IP draws at most 0.7 mA at tt, and above it the operating current. Over a 100 us
ramp from 0 to 1.98 V the largest supply current is the operating current at 1.98 V: 9.25 mA at
tt, 6.81 mA at ss_cold and 12.52 mA at ff_hot (rows `idd_ramp` and `idd_ramp_corners`, extracted
core, the README's CI run). The release has not been run over mismatch, and at ss with low
passives, -40 C, it lies 53 mV below the least supply of 1.62 V.

![Supply current, vbp and rfout over a slow supply ramp at tt](plots/inrush.png)

Supply ripple reaches rfout with gain. From vdd to the 50 Ohm load the transfer is -34 dB at
1 MHz and +5 to +6 dB from 100 MHz to 1 GHz, +7.2 dB at most at 1.69 GHz (tt, extracted core,
`make supply-rejection`, recorded in `doc/large_signal.md`). For a supply spur of at most
-100 dBm at rfout, which is about -120 dBm referred to the input, the ripple on vdd must stay
below about 1 uV rms per tone from 10 MHz to 3 GHz and below 0.1 mV rms at 1 MHz. A shared rail
carrying 1 mV in the band therefore needs about 60 dB of filtering, for example an LC or RC
section with local decoupling at the vdd pin whose resonance lies outside 0.1 to 1 GHz. Every
20 dB of spur that a system allows raises these limits tenfold.

### Operating point in a top-level simulation

The bias's headroom detector is a latch, and near -40 C and 1.62 V a DC analysis of the IP may
fail Newton and fall back to a transient, which can end in another state. A top-level deck should
set the bias's nodes near their released levels, as `benches/core.sp` does (for an instance xlna:
`.nodeset v(xlna.xbias.ok)=<vdd> v(xlna.xbias.nok)=0 v(xlna.xbias.ng)=0.7 v(xlna.xbias.vpg)=0.45
v(xlna.vbp)=0.8`), and read vbp and rfin at the operating point before any AC analysis.

### Calibration

A calibration takes 39 cycles of the 10 MHz clock from `en` to `done` (2 in the synchroniser, 12
of waiting, 4 for each of the 6 bits and 1 to raise `done`), against the specification's 64. The
code is then held until `en` falls and rises again.

Calibration needs a quiet input. A -20 dBm tone present during calibration moves the mean of
rfout - rep by about 44 mV, beyond the trim range, and the start-up boosters then carry current,
about 3 mA more supply at -20 dBm. These figures come from a copy of the chain testbench with
the tone added, run on the schematic during the design review (DR24 in
`doc/design_review.rst`), and not from CI.

The trim step at rfout is 1.15 mV at tt and 0.86 to 1.34 mV over the corners, and the range is
+/-37 mV at tt and +/-28 mV at ss_cold. These are the `trim_step_mv` and `trim_range_mv` figures
that the `chain` bench prints beside its rows, from the CI run of commit b11e1f7 on the extracted
core. The offset before trim over the 20 mismatch samples (row `offset_pre` in the table) lies
well inside that range.

The supply current, taken after `done` with the comparator idle, was 6.26 mA at ss_cold and
12.47 mA at ff_hot in the same run. The specification limits it at typical only (row `idd`).

### Power-down

A radio powers its front end down between packets with `pd`, which goes to `pd` of both
sloop_front and sloop_sar. While it is high the bias generator is held in its zero-current state
and vbp at vdd, so every PMOS of the core, the replica and the input boosters is off, and the
comparator's preamplifier bias is switched off. The trim code stays on d0 .. d5, held by the SAR.
When `pd` falls the generator starts through its start-up device as at power-up, and rfout - rep
settles with the held code.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current with `pd` high (row `idd_pd`, at most 1 uA at tt) | 0.058 uA | 0.040 uA | 25.4 uA |
| `pd` falling to rfout - rep within 2 mV after 1 us of power-down, code held | 570 ns | 819 ns | 488 ns |
| the same after a long power-down, code 111111 (row `wake`, at most 1 us) | 607 ns | 883 ns | 502 ns |
| offset with the held code 1 us after `pd` falls, 20 mismatch samples (row `offset_held`) | at most 1.84 mV | | |

The current with `pd` high is the off-state leakage of the core's PMOS, which rises steeply with
temperature, and the specification limits it at typical only. rfin is held at vss while `pd` is
high, so the input coupling discharges and the core wakes from rfin low, the slowest case being a
long power-down at ss_cold. The figures come from the benches `pd`, `wake` and `chain` on the
extracted core (`doc/power_down.md`), the 1 us case from copies of the wake deck run outside CI.

![rfout - rep after pd falls, from a long power-down, code held](plots/wake.png)

In the SAR, `pd` sets its two-flop synchroniser at once and is released through it, as a reset
is, so that a pulse shorter than a clock period, which the front still feels for hundreds of
nanoseconds, parks the search as well. While it is high the comparator is not strobed, since
rfout and rep decay and every strobe would give the latch's own answer.

| SAR when pd rises | while pd is high | after pd falls |
|---|---|---|
| `en` low | idle, and an `en` that rises now parks the calibration | idle, or the parked calibration starts |
| `en` has risen, calibration not finished | parked with `cmp_clk` low, code held, `done` low | restarts from 100000 with the full wait, as after `en` |
| `done` high | code and `done` held, `cmp_clk` low | code and `done` held |

A restarted calibration strobes first 17 edges after `pd` falls and raises `done` 39 edges
after it, so the front has at least 1.6 us to settle before the first strobe. `en` low returns
the SAR to idle and clears `done` whether `pd` is high or not.

The SAR acts on `pd` at the first edge after it rises, and a decision pending then is thrown
away. A calibration is kept only when `done`, on edge 39 after `en`, rose before `pd` did. A `pd`
in any earlier cycle, however short, restarts it, and `done` does not rise until the restarted
search ends.

The SAR's testbench (`rtl/tb/sar_tb.sv`) raises `pd` for five cycles in each cycle from the one
in which `en` rises to two cycles after `done`, for 20 ns between two edges in eight cycles around
the first and last strobes, and also before `en`, in two one-cycle pulses, and after every
finished search. Its front model answers every strobe with a fixed value while `pd`
is high and for 1 us after it falls. The reset test holds `pd` high and low out of reset. In the
whole circuit with the SAR (bench `pd_cal`), `pd` raised for 0.5 us between the second and the
third strobe restarts the search, which ends 39 edges after `pd` falls with code 31 and an offset
of 0.54, 0.62 and 0.73 mV at tt, ss_cold and ff_hot, as the uninterrupted calibration does.
With `pd` high from power-up while `en` rises (bench `pd_en`), the comparator is not strobed
until `pd` falls, and the calibration then ends with the same code and offsets. A 50 ns pulse
between two edges of that search (a copy of the `pd_cal` deck at tt, run outside CI) restarts it
and ends with code 31 and 0.54 mV; before the SAR captured `pd` at once, the same pulse went
unseen and the search ended at code 23 with 9.9 mV.

The power-down figures hold for the 300 pF input coupling of the benches. The coupling discharges
through the rfin clamp while `pd` is high, so a larger one wakes more slowly: with 1 nF, 1.33 us
at tt and 1.71 us at ss_cold (copies of the wake deck, outside CI). A calibration that `pd`
interrupts strobes first about 1.7 us after `pd` falls, so with 1 nF it can take its first
decision before the front has settled, and `en` should be cycled again 2 us after `pd` falls. With `pd` high the input is no
longer matched, and the input power must stay at or below 0 dBm: at +10 dBm rfin swings from
-0.7 to 2.1 V, beyond the devices' rating, and the clamp no longer holds it at vss.

### Large signals

At tt on the extracted core (`make p1db` and `make blocker`, recorded with their commits in
`doc/large_signal.md`):

| figure | 0.6 GHz | 0.9 GHz |
|---|---|---|
| input P1dB | -30.8 dBm | -31.4 dBm |
| output P1dB | -11.9 dBm | -12.6 dBm |
| HD2 at -40 dBm in | -33.9 dBc | -30.6 dBc |

INV4 at z compresses first, while y still expands slightly. A -20 dBm blocker at 0.9 GHz lasting
200 ns moves rfout - rep by -57.3 mV, which returns within 2 mV 280 ns after the burst while the
fine start-up booster turns on and off once. The largest |S12| from 0.3 to 1.0 GHz is -70.8 dB
over every corner and point (row `s12`, extracted core, the README's CI run).

### Linearity

Two tones at 1 GHz +/- 1 MHz give an IIP3 of -22.9 dBm on the extracted core at tt, and tones
1 GHz +/- 10 MHz give -18.8 dBm at the same gain (`make iip3`, the record "Before redesign" in
`doc/iip3_sweep.md`, run on commit d1d673e, whose circuits are this design's). The specification's
stretch row asks -12 dBm and is not met.

![two-tone tone and IM3 at the load against input level](plots/two_tone.png)

The model's two-tone IIP3 follows the transistors within 0.4 dB at every corner and both
spacings (`doc/model.md`). Its figure at each corner is the row `iip3` in the table above, and
at tt the model bench also runs the transistors' two-tone (rows `iip3_transistor` and
`model_iip3_err`). The model names the product that sets the intercept: INV3's second-order
current into rfin at the tones' difference, which the 300 pF input coupling leaves at a high
source impedance at 2 MHz. A larger input coupling helps (3.3 nF gave 1.3 dB more on the
schematic) but slows start-up (see the start-up note). The buffer alone has an OIP3 of +3.9 dBm
at 1 MHz spacing and +9.3 dBm at 10 MHz (`make buffer-iip3`), well clear of the whole IP's
-3.2 and +1.0 dBm.

## Not covered

- Retargeting the core to 2.4 GHz, which is left to later work. No row judges gain, match or noise
  above 1.0 GHz apart from the upper -3 dB edge.
- ESD protection and pads, which the IP does not contain.
- The noise of the clocked comparator. ngspice has no periodic noise analysis and its devices
  are silent in transient, so every noise figure is from .noise with the comparator idle, which
  is how the LNA runs after calibration.
- Calibration with a signal present, and couplings other than 300 pF and 1 nF.
- Supply rejection and supply ramps other than those of the start-up benches.
- The low-gain mode. The pin `lg` is in place, but the mode's switches at x and y cost the normal
  mode's active-loop margin more than it has (`doc/failures/lg-switch-headroom.rst` is kept with
  the design work that is not in this version), so `lg` drives nothing yet.
