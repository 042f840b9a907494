# Behavioural model

The model in `model/sloop_model.py` describes sloop-front with a handful of block parameters,
and `model/bench.py` measures those parameters at signoff's corner and prints the model's
figures. The bench is the `command` bench `model` of `signoff/sloop_front.toml`. It simulates the
blocks through signoff's header and netlists, so the core is Magic's extraction of the drawn
layout and the bias, DAC, comparator and start-up blocks are their schematics. Its decks are in
`model/decks/`.

Every deck of the front starts from one operating point, which
`model/decks/operating_point.sp` finds once at the corner and the bench checks (x and y within
0.1 V of each other, so not the stuck state). Its node voltages are set as nodesets in each deck,
and a deck that still needs ngspice's transient operating point fails the bench
(`doc/failures/operating-point-after-power-down.rst`).

## Gain and match

The decks `model/decks/small_signal_gain.sp`, `_feedback.sp` and `_buffer.sp` open the loops at RF
with 1 H chokes and 1 F capacitors, which keep them closed at DC, and measure at every frequency:

| parameter | meaning | tt, 0.9 GHz |
|---|---|---|
| A | core gain v(y)/v(in), fb and z at AC ground | 24.5 dB |
| Yc | admittance at in with fb open (INV1, start-up network, wires) | 1.9 + j15.7 mS |
| G3 | INV3's current into a grounded fb per volt at y | 1.25 mS |
| Yfb | INV3's output admittance at fb | small |
| G4 | INV4's current into a grounded z per volt at y | 6.6 mS |
| Zb | load voltage per ampere into z (INV5, Rf_b, 50 Ohm) | 88 Ohm |

With fb joined to in, the input admittance is Yin = Yc + Yfb - G3 A, and with the source
admittance Ys of 50 Ohm behind the 3.3 nF coupling

    S21 = 2 Ys / (Ys + Yin) * A * G4 * Zb

The cascade is unilateral: INV4's gate-drain capacitance, through which z pulls on y, is left
out. `model/decks/small_signal_whole.sp` simulates the whole circuit between 50 Ohm ports, and
`s21_err_db` is the difference at 0.9 GHz (row `model_s21`, at most 1 dB). Each circuit is a run
of its own, because each AC analysis solves its operating point again and the four circuits in
one deck took over twice as long.

## Noise

`model/decks/noise.sp` runs .noise at 0.9 GHz with noiseless ports and sums the output noise
of each block. Each block's share of the noise factor is its output noise over that of a 50 Ohm
source at 290 K, and F = 1 + the sum of the shares. At tt the core's share is 1.27, the input
start-up network's 0.07 and the DAC's 0.04.

## Third order

The model takes the two-tone IIP3 from the weak nonlinearity of the five inverters inside the
linear network that the front forms with its ports. Each inverter is a stage that adds a current
to its drain node. Its NMOS is driven by the gate node and its PMOS by the coupled PMOS gate, so
beyond its linear part the stage adds

    i = n2 vn^2 + p2 vp^2 + k3 vn^3

with vn and vp the voltages at the gate and at the PMOS gate. k3 is taken at 1 GHz, where vp is
a fixed share of vn.

| stage | drain | gate | PMOS gate |
|---|---|---|---|
| INV1 | x | in | g1 |
| INV2 | y | x | g2 |
| INV3 | in | y | g3 |
| INV4 | z | y | g4 |
| INV5 | out | z | g5 |

Two tones of source EMF A give each node A u, u being the node's response to the source at
1 GHz, where both tones and both products are taken. Each stage's second-order current,
A^2 (n2 |un|^2 + p2 |up|^2) at f2 - f1 and A^2 (n2 un^2 + p2 up^2) / 2 at 2 f1, returns through
the network at that frequency to every gate and PMOS gate as vd and vs (vd' and vs' at the PMOS
gate). There it mixes with the tones, and each stage's current at the lower product 2 f1 - f2 is

    i3 = A^3 3/4 k3 |un|^2 un + A n2 (un conj(vd) + conj(un) vs) + A p2 (up conj(vd') + conj(up) vs')

The upper product 2 f2 - f1 takes vd in place of its conjugate. The network at 1 GHz carries the
currents to the load, and the IIP3 is the available source power at which the stronger product
would equal the tone. Because the PMOS gate couplings are part of the network, the PMOS gates
hardly move at a 2 MHz difference, and the beat mixes back through the NMOS halves alone. At
20 MHz both halves see it and their terms partly cancel.

The parameters come from three decks of the whole front with the application's 300 pF couplings
and 50 Ohm ports:

- `model/decks/injection.sp` runs AC analyses with the source, and with 1 A into each drain in
  turn, at 1, 2 and 3 GHz and at 2 and 20 MHz (the differences of tones 1 and 10 MHz either side
  of 1 GHz). These give u and the network.
- `model/decks/single_tone_rf.sp` (1 GHz) and `single_tone_lf.sp` (1 MHz, below the 10 MHz gate
  high-pass) run at -48, -44 and -40 dBm and save every gate, PMOS gate and drain.
- The second and third harmonics at the drains, through the inverse of the drain-to-drain network
  at that harmonic, give each drain's nonlinear current. The ratio 2 i2 / vn^2 is
  n2 + p2 (vp / vn)^2, with vp / vn between 0.77 and 0.92 at 1 GHz and between 0.05 and 0.13
  at 1 MHz, so the two tones give n2 and p2. The third harmonic, less the tone mixed with the
  measured second harmonic at both gates, gives k3. Each coefficient is fitted at zero level by a
  line in the square of the gate's amplitude.

The stage table in `model/bench.py` names nodes only, and every coefficient and response is
measured on the circuit as it stands, so a core with other couplings, sizes or gain needs no
change to the model. Nonlinear charge at a drain is lumped into the stage that drives it. INV2's
ratio at 1 GHz has an imaginary part nearly as large as its real part, so part of what the split
calls its p2 is charge at y. The terms of x and y below carry little weight.

`model_intermod.txt` in the run folder lists the coefficients and the IIP3 that each term would
give alone. At tt (model, extracted core, the tt run of the figures at each corner below):

| term | alone, +/-1 MHz, dBm | alone, +/-10 MHz, dBm |
|---|---|---|
| second-order current at in, at the difference | -21.1 | -15.7 |
| second-order current at z, at the difference | -15.8 | -16.2 |
| second-order current at out, at the difference | -15.3 | -11.3 |
| INV4's cubic | -16.1 | -16.1 |
| INV3's cubic | -14.4 | -14.4 |
| second-order current at in, at the second harmonic | -11.1 | -11.1 |
| second-order current at z, at the second harmonic | -12.4 | -12.4 |
| INV5's cubic | -8.6 | -8.6 |
| second-order current at out, at the second harmonic | -7.0 | -7.0 |
| any term of x or y, INV1's or INV2's cubic | -1.7 or above | -1.7 or above |

The product that sets the IIP3 at the specification's spacing is INV3's second-order current
into in at 2 MHz. The core carries it from in to y with the gain of its NMOS halves (189 V/A
against 85 V/A at 20 MHz), and it mixes back in INV3 and INV4, whose PMOS gates follow y at 2 MHz
by only 0.16 and 0.20. The buffer's products at z and out come next. The stages' own cubics give
-15.8 dBm together (`iip3_cubic_dbm`), and the second-order returns take 7.0 dB from that at
+/-1 MHz and 3.3 dB at +/-10 MHz.

### Transistor two-tone in the bench

`model/decks/two_tone.sp` runs the whole circuit through the same header and netlist, so on the
extracted core, with two tones at 1 GHz +/- 1 MHz. Its three levels lie 35, 30 and 25 dB under
the model's IIP3, rounded to whole dBm, so that the products stay 50 to 70 dB under the tones.
Each run starts from the operating point and is read from 150 to 650 ns, one period of the beat,
at a 25 ps step. The upper tone starts in antiphase, so the slow nodes settle within the first
150 ns. Runs of the same circuit outside the bench, on the extracted core at tt, set these
choices:

- Started in phase, the IIP3 read 0.15 dB low after 150 ns against a run settled for 1 us, and
  0.01 dB from it when started in antiphase.
- Steps of 10 and 20 ps, and of 25 and 33 ps, gave the same IIP3 within 0.01 dB.
- At -65 dBm a product 85 dB under its tone moved the IIP3 by 0.35 dB against -60 dBm, which
  we take as the transient's floor. Nearer the intercept the fifth order bends the 3:1 slope.

The IIP3 comes from a 1:1 line through the weaker tone and a 3:1 line through the stronger
product, and every step between levels must keep both slopes within 10 %. At tt the bench prints
`iip3_transistor` and `model_iip3_err` (rows `iip3_transistor`, a stretch row, and
`model_iip3_err`, at most 1 dB). The sweep runs one level at a time in the run folder's
`two_tone/`, beside the rest of the bench, since its three runs take longer than all the others.
With `--at two_tone=1` the bench runs the sweep at both spacings at any corner, for the record. A
`signoff sim` of ss_cold or ff_hot alone lists the two tt rows as not measured, whereas
`signoff run` judges them at tt alone. The bench prints these distortion figures:

| figure | meaning | where |
|---|---|---|
| `iip3_dbm` | model, 1 GHz +/- 1 MHz (row `iip3`) | every corner |
| `iip3_wide_dbm` | model, 1 GHz +/- 10 MHz | every corner |
| `iip3_cubic_dbm` | model, the stages' cubics alone, +/- 1 MHz | every corner |
| `iip3_transistor` | transistors, +/- 1 MHz | tt, or with `two_tone=1` |
| `model_iip3_err` | model against transistors, +/- 1 MHz, dB | tt, or with `two_tone=1` |
| `iip3_wide_transistor`, `model_iip3_wide_err` | the same at +/- 10 MHz | with `two_tone=1` |

## Offset against trim code

`model/decks/trim.sp` steps the code from 0 to 63 on the nominal circuit, one code each 400 ns
after a first microsecond, and reads the output offset at the end of each hold, which must have
moved by less than 50 uV over the last 100 ns. This gives the offset at every code, the mean
step, the range (the shorter reach from code 100000 to either end) and the comparator
preamplifier's gain. `model/decks/mismatch.sp` runs 20 mismatch samples (seeds 1001 to 1020,
one ngspice run each) at code 100000 for 1 us and reads each sample's output offset and its
comparator preamplifier output at the end, under the same check. The preamplifier output,
referred to the input, gives the comparator's offset. The StrongARM's own offset, divided by the
preamplifier's gain of about 17, is not in this figure.

The yield draws 1000 samples (fixed seed) of the output offset at code 100000 and of the
comparator offset from normal distributions with the means and spreads of the 20 samples, runs
the SAR search (MSB first, q high keeps the trial bit) on the nominal trim curve shifted by the
sample's offset, and counts the results within 20 mV. The DAC's own mismatch enters only at code
100000.

Both decks hold each state in a transient because at ss_cold the operating point of some
codes and samples falls back to ngspice's transient operating point, which can stop unsettled.
A DC sweep with KLU read -25 mV at code 43 where its neighbours gave -9 and -11 mV, and the
default solver took over 11 minutes for the sweep at ss_cold without finishing. The transient
gives -9.98 mV at code 43.

The code is held through a power-down and the circuit comes back to the same operating point, so
the model takes the offset after wake as that of the held code, the residual that the yield
draws. The transistors agree: `offset_held` in the chain bench, read 1 us after pd falls, is at
most 1.84 mV over the 20 samples at tt, against 1.44 mV for `offset` before the power-down
(`signoff sim signoff/sloop_front.toml chain --corner tt`, commit de0aeb7, extracted core).

## Figures at each corner

`signoff sim signoff/sloop_front.toml model --corner tt -j 1` and the same with
`--corner ss_cold,ff_hot` on 2026-12-25 at commit 181a54d, extracted core, model figures unless
the row says transistors.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| S21 model / transistors, dB | 19.84 / 19.85 | 20.74 / 20.75 | 17.31 / 17.32 |
| s21_err_db | 0.011 | 0.013 | 0.009 |
| S11 model / transistors, dB | -18.5 / -18.6 | -19.5 / -19.6 | -13.9 / -14.0 |
| NF, dB | 3.77 | 3.34 | 4.32 |
| IIP3, 1 GHz +/- 1 MHz, dBm | -22.7 | -25.3 | -19.1 |
| IIP3, 1 GHz +/- 10 MHz, dBm | -19.0 | -20.5 | -16.8 |
| IIP3 of the stages' cubics alone, dBm | -15.8 | -20.5 | -11.8 |
| IIP3 of the transistors, 1 GHz +/- 1 MHz, dBm | -23.0 | | |
| model_iip3_err, dB | 0.26 | | |
| trim step, mV | 1.16 | 0.87 | 1.35 |
| trim range, mV | 36.0 | 27.0 | 42.0 |
| offset at code 100000, mean and sigma, mV | -0.01, 5.78 | 0.50, 6.15 | -0.16, 5.01 |
| comparator offset sigma, mV | 0.44 | 0.43 | 0.44 |
| offset yield, % of 1000 | 100 | 100 | 100 |
| largest offset after calibration, mV | 2.3 | 2.1 | 2.5 |

The bench took 193 s at tt, with the transistor two-tone, and 157 s at ss_cold and 95 s at
ff_hot, with 5 to 6 of the host's 8 cores busy with other runs. At tt the distortion decks take
about 46 s before the sweep starts, and its three levels about 49 s each. The extra time at
ss_cold goes to its operating points, which need gmin stepping there. The 20 mismatch runs took
64 s against 32 s at ff_hot, and the injection deck 19 s against 5 s.

## Held against the transistors

- **S21.** Within 0.02 dB at 0.9 GHz at every corner (row `model_s21`). The band curve is in
  each run folder as `model_curves.txt`.
- **Noise figure.** `signoff sim signoff/sloop_front.toml noise --corner tt --at temp=27
  --at vdd=1.8` gave 3.7745 dB on the extracted core, and the model 3.7745 dB. The agreement only
  shows that the grouping by block loses no contribution, since both come from the same .noise
  of the same circuit; the model adds the breakdown by block.
- **Offset spread.** The model's 20 samples give 5.78 mV sigma of the output offset at code
  100000 at tt. The chain bench's 20 samples in the CI run of b098943 gave 4.32 mV RMS before
  calibration on the extracted core. The two sets use different seeds and 20 samples each, whose
  sigma is uncertain by about 16 %, and they differ by about one and a half times that spread.
  The model's comparator offset, 0.44 mV sigma, sits below the comparator bench's 0.53 mV
  because it leaves out the StrongARM.
- **IIP3.** At tt the bench itself holds the model against the transistors' two-tone at
  1 GHz +/- 1 MHz (row `model_iip3_err`). The other corners and the wider spacing were run once,
  outside CI, as below.

### Two-tone IIP3 at every corner

`signoff sim signoff/sloop_front.toml model --corner tt,ss_cold,ff_hot -j 1 --at two_tone=1` on
2026-12-25 at commit 181a54d ran the transistor two-tone at both spacings at every corner, on the
extracted core, with levels 35, 30 and 25 dB under the model's IIP3 at that spacing.

| corner | +/-1 MHz, model / transistors, dBm | levels, dBm | +/-10 MHz, model / transistors, dBm | levels, dBm |
|---|---|---|---|---|
| tt | -22.71 / -22.97 | -58 to -48 | -19.05 / -18.93 | -54 to -44 |
| ss_cold | -25.27 / -25.42 | -60 to -50 | -20.45 / no 3:1 fit | -55 to -45 |
| ff_hot | -19.06 / -19.44 | -54 to -44 | -16.79 / -16.89 | -52 to -42 |

The model reads 0.15 to 0.39 dB high at +/-1 MHz and within 0.12 dB at +/-10 MHz. The
transistors' IIP3 at the lowest level lies up to 0.13 dB under the fitted one, so against that
level alone the model reads at most 0.42 dB high (ff_hot, +/-1 MHz). At ss_cold and +/-10 MHz the product
rose by 13.3 dB between -50 and -45 dBm, outside the slope tolerance, so that run stopped without
figures. Its levels read -20.52, -20.23 and -19.43 dBm from -55 to -45 dBm, and the model's
-20.45 dBm lies 0.07 dB from the lowest. The upper product is the stronger one in both, at tt
and +/-1 MHz by 1.3 dB on the transistors and 1.4 dB in the model. The schematic's sweep
(`doc/iip3_sweep.md`, tt) gave -22.3 dBm against -23.0 dBm here on the extracted core.

To see the model follow a changed core with no change of its own, `signoff sim
signoff/sloop_front.toml model --corner tt --schematic -j 1 --samples 0` ran at commit 7370e61 on
the schematic, once as committed and once on a copy whose INV1, INV2, INV4 and INV5 PMOS gate
resistors were ten times longer, which moves their high-pass to about 1 MHz.

| schematic at tt | model, dBm | transistors, dBm |
|---|---|---|
| as committed | -21.82 | -22.04 |
| gate high-pass of INV1, INV2, INV4 and INV5 near 1 MHz | -19.71 | -19.77 |

## Planted circuit fault

`tests/faults/input_snubber_length.patch` draws the snubber resistor of the input network 5 um
long instead of 0.5 um. On a copy with the patch, `signoff sim signoff/sloop_front.toml stab
--corner ss_cold` gave a loop margin of 37.8 to 42.4 degrees at all nine points, against the
specification's 45 degrees (row `loop_pm`, the fault's `fails`). `signoff sim signoff/sloop_front.toml model --corner tt` on
a patched copy of commit 8d5a374 moved the model's figures as follows:

| figure | design | with the fault |
|---|---|---|
| S11 at 0.9 GHz, model, dB | -18.9 | -24.3 |
| S21 at 0.9 GHz, model, dB | 19.85 | 19.78 |
| NF, model, dB | 3.75 | 3.71 |
| start-up network's share of the noise factor | 0.070 | 0.097 |

The fault leaves the band's gain and match within their rows at tt, and is caught by the loop
margin, which the model does not hold.
