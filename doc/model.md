# Behavioural model

The model in `model/sloop_model.py` describes sloop-front with a handful of block parameters,
and `model/bench.py` measures those parameters at signoff's corner and prints the model's
figures. The bench is the `command` bench `model` of `signoff/sloop_front.toml`. It simulates the
blocks through signoff's header and netlists, so the core is Magic's extraction of the drawn
layout and the bias, DAC, comparator and start-up blocks are their schematics. Its decks are in
`model/decks/`.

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
source at 290 K, and F = 1 + the sum of the shares. At tt the core's share is 1.26, the input
start-up network's 0.07 and the DAC's 0.04.

## Third order

`model/decks/transfer.sp` drives the whole circuit with one 100 MHz tone, in one run each at
-44, -41, -38 and -35 dBm available from 50 Ohm, so that the PMOS gate couplings pass the tone
and the tone and its harmonics lie in the band. The fundamental and third harmonic at the load
give a1 and a3 of a polynomial in the source voltage, with a fifth-order term so that the higher
levels do not bend a3. IIP3 is sqrt(4/3 |a1/a3|) as available power. The cubic is taken to act
on v(in), so the model refers it to 1 GHz by the input transfer of the small-signal model
between 100 MHz and 1 GHz. The lowest level of a first choice (-47 dBm) gave a third harmonic
near -80 dBc that did not follow the others at ff_hot, which we take as the transient's
numerical floor, so the levels start at -44 dBm.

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

## Figures at each corner

`signoff sim signoff/sloop_front.toml model` on 2026-12-24 at commit 8d5a374, extracted core. The
CI run of commit b098943 printed the same figures to the digits shown, and so did `signoff sim` of
the bench with one run for each small-signal circuit and transfer level and a 10 ns step limit on
the trim and mismatch holds, at all three corners. That bench took 128 to 224 s of CPU for its
ngspice runs against 246 to 357 s before, ss_cold being the slowest.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| S21 model / transistors, dB | 19.85 / 19.87 | 20.76 / 20.77 | 17.33 / 17.34 |
| s21_err_db | 0.012 | 0.014 | 0.009 |
| S11 model / transistors, dB | -18.9 / -19.0 | -20.0 / -20.1 | -14.1 / -14.2 |
| NF, dB | 3.75 | 3.31 | 4.29 |
| IIP3 at 100 MHz / referred to 1 GHz, dBm | -17.1 / -17.6 | -17.9 / -18.6 | -15.0 / -15.2 |
| trim step, mV | 1.16 | 0.87 | 1.35 |
| trim range, mV | 36.0 | 27.0 | 42.0 |
| offset at code 100000, mean and sigma, mV | -1.25, 5.56 | -0.89, 5.92 | -1.23, 4.85 |
| comparator offset sigma, mV | 0.46 | 0.44 | 0.47 |
| offset yield, % of 1000 | 100 | 100 | 100 |
| largest offset after calibration, mV | 2.2 | 1.9 | 2.3 |

## Held against the transistors

Each comparison below was run once at tt, outside CI.

- **S21.** Within 0.02 dB at 0.9 GHz at every corner (row `model_s21`). The band curve is in
  each run folder as `model_curves.txt`.
- **Noise figure.** `signoff sim signoff/sloop_front.toml noise --corner tt` gave 3.7506 dB at
  27 C and 1.80 V on the extracted core, and the model 3.7506 dB. The agreement only shows that
  the grouping by block loses no contribution, since both come from the same .noise of the same
  circuit; the model adds the breakdown by block.
- **IIP3.** The model gives -17.6 dBm at 1 GHz. The two-tone level sweep of DR28
  (`doc/iip3_sweep.md`, schematic, tt, 1 GHz +/- 1 MHz) gave -22.3 dBm, so the model is 4.7 dB
  optimistic. A memoryless polynomial cannot hold the second-order products that mix back into
  IM3: in the two-tone case the difference tone at 2 MHz lies below the 10 MHz high-pass of the
  PMOS gate couplings, where each inverter keeps its NMOS gm alone, and the 2 GHz sum tone lies
  near the upper edge. The single tone at 100 MHz sees neither. The sweep was on the schematic
  and the model on the extracted core, which adds a difference that this record does not
  separate. The model's IIP3 is therefore not a substitute for the two-tone sweep, and the row
  `iip3` (a stretch row) is printed as measured.
- **Offset spread.** The model's 20 samples give 5.56 mV sigma of the output offset at code
  100000. The chain bench's 20 samples in the CI run of b098943 gave 4.32 mV RMS before
  calibration on the extracted core. The two sets use different seeds and 20 samples each, whose
  sigma is uncertain by about 16 %, so they agree within their spread. The model's comparator
  offset, 0.46 mV sigma, sits below the comparator bench's 0.53 mV because it leaves out the
  StrongARM.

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
