# Two-tone sweeps

The IIP3 is taken from a level sweep of two tones at 1 GHz +/- fdelta, each of the power in the
table available from a 50 Ohm source, at tt (1.80 V, 27 C), with code 100000 and the comparator
idle. `make iip3` runs `benches/iip3.sp` through `signoff sim -j 3` at every level and both
spacings (fdelta of 1 MHz and 10 MHz), on the extracted core (Magic, capacitance only, parallel
fingers merged) with the other blocks as schematics. Each run starts from the operating point,
settles for 150 ns, and is analysed over one period of the beat that follows (500 ns at 1 MHz,
50 ns at 10 MHz) with a 10 ps step. One least-squares fit at each node gives both tones, both
IM3 products, the fifth-order products, and the second-order products at f2 - f1, f1 + f2, 2 f1
and 2 f2.

- Output powers are read across the 50 Ohm load. The weaker tone and the stronger IM3 product
  are shown.
- The dBc columns give the stronger IM3 product, or the product at f2 - f1, relative to the
  weaker tone at the same node (x and y inside the core, z at the buffer's input, rfout across
  the load).
- IIP3 comes from a 1:1 line through the tone and a 3:1 line through IM3, fitted over the longest
  run of adjacent levels whose local slopes stay within 10 % of 1 and 3.

The buffer (INV5 with Rf_b) is measured alone by `make buffer-iip3`, which runs
`benches/buffer_iip3.sp` in the same way. It holds the blocks of sloop_front with rfin at AC
ground through 10 nF, so x and y carry almost no tone and INV4 is only an output conductance at z.
The two tones enter z as a current from a 10 kOhm Norton source through 300 pF, and the level is
the peak current of each tone in dB above 1 uA. The output load is the application's 50 Ohm
through 300 pF. The buffer's OIP3 is output referred, across the load, and does not depend on
the unit of the input. The y column gives the tone at y relative to the tone at z.

The first two sections below are older runs of the schematic, with tones 1 GHz +/- 1 MHz only
and nine levels up to -20 dBm.

## Before: Rf 470 Ohm, INV3 PMOS half-coupled

Run on 2026-12-24 with `make iip3`, schematic, tt.

| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at y, dBc | IM3 at z, dBc | IM3 out, dBc |
|---|---|---|---|---|---|
| -60 | -38.65 | -109.78 | -74.4 | -74.6 | -71.1 |
| -55 | -33.66 | -94.69 | -64.4 | -64.6 | -61.0 |
| -50 | -28.71 | -79.59 | -54.4 | -54.4 | -50.9 |
| -45 | -23.87 | -65.16 | -45.0 | -44.6 | -41.3 |
| -40 | -19.29 | -52.15 | -37.1 | -35.6 | -32.9 |
| -35 | -14.95 | -44.73 | -33.3 | -32.5 | -29.8 |
| -30 | -9.88 | -45.81 | -37.1 | -28.3 | -35.9 |
| -25 | -5.04 | -38.15 | -29.2 | -35.3 | -33.1 |
| -20 | -1.98 | -19.93 | -19.3 | -16.8 | -17.9 |

Fitted from -60 to -45 dBm: IIP3 -24.5 dBm, OIP3 -3.2 dBm, gain 21.28 dB.

## After: Rf 390 Ohm, INV3 PMOS coupled through 75 fF, 1.5 pF on the input

Run on 2026-12-24 with `make iip3`, schematic, tt.

| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at y, dBc | IM3 at z, dBc | IM3 out, dBc |
|---|---|---|---|---|---|
| -60 | -39.95 | -115.50 | -81.9 | -82.1 | -75.6 |
| -55 | -34.95 | -100.33 | -71.7 | -71.8 | -65.4 |
| -50 | -29.99 | -85.09 | -61.3 | -61.2 | -55.1 |
| -45 | -25.09 | -70.56 | -51.9 | -51.5 | -45.5 |
| -40 | -20.36 | -57.15 | -43.8 | -42.7 | -36.8 |
| -35 | -15.93 | -46.77 | -39.0 | -36.2 | -30.8 |
| -30 | -11.30 | -47.92 | -39.0 | -30.1 | -36.6 |
| -25 | -6.17 | -36.89 | -31.6 | -32.1 | -30.7 |
| -20 | -2.37 | -24.39 | -23.5 | -20.3 | -22.0 |

Fitted from -60 to -45 dBm: IIP3 -22.3 dBm, OIP3 -2.3 dBm, gain 20.01 dB.

## Before redesign: extracted core, tones 1 GHz +/- 1 MHz

Run on 2026-12-25 with `make iip3` on commit d1d673e, extracted core, tt. Both spacings were one `signoff sim -j 3` of 16 runs, 561 s in all.

| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at x, dBc | IM3 at y, dBc | IM3 at z, dBc | IM3 out, dBc | f2 - f1 at x, dBc | f2 - f1 at y, dBc |
|---|---|---|---|---|---|---|---|---|
| -60 | -40.21 | -114.51 | -80.7 | -80.9 | -79.8 | -74.3 | -34.0 | -37.3 |
| -55 | -35.22 | -99.38 | -70.6 | -70.7 | -69.6 | -64.2 | -29.0 | -32.2 |
| -50 | -30.26 | -84.23 | -60.4 | -60.6 | -59.3 | -54.0 | -24.0 | -27.1 |
| -45 | -25.37 | -69.62 | -50.8 | -51.1 | -49.4 | -44.2 | -19.1 | -22.1 |
| -40 | -20.69 | -56.22 | -42.3 | -42.9 | -40.4 | -35.5 | -14.5 | -17.5 |
| -35 | -16.35 | -45.90 | -36.3 | -37.8 | -33.8 | -29.5 | -10.9 | -14.0 |
| -30 | -12.11 | -40.26 | -32.0 | -34.1 | -31.0 | -28.2 | -9.5 | -12.6 |
| -25 | -7.20 | -37.20 | -33.5 | -29.1 | -31.1 | -30.0 | -14.7 | -18.7 |

Fitted from -60 to -45 dBm: IIP3 -22.9 dBm, OIP3 -3.2 dBm, gain 19.74 dB.

## Before redesign: extracted core, tones 1 GHz +/- 10 MHz

Run on 2026-12-25 with `make iip3` on commit d1d673e, extracted core, tt. Both spacings were one `signoff sim -j 3` of 16 runs, 561 s in all.

| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at x, dBc | IM3 at y, dBc | IM3 at z, dBc | IM3 out, dBc | f2 - f1 at x, dBc | f2 - f1 at y, dBc |
|---|---|---|---|---|---|---|---|---|
| -60 | -40.21 | -122.45 | -89.7 | -89.5 | -94.8 | -82.2 | -44.0 | -43.4 |
| -55 | -35.22 | -107.42 | -79.8 | -79.5 | -84.6 | -72.2 | -39.0 | -38.4 |
| -50 | -30.25 | -92.53 | -69.8 | -69.5 | -74.3 | -62.3 | -34.0 | -33.4 |
| -45 | -25.34 | -78.39 | -60.5 | -60.3 | -64.4 | -53.1 | -29.2 | -28.6 |
| -40 | -20.58 | -66.16 | -52.0 | -52.0 | -52.9 | -45.6 | -24.8 | -24.2 |
| -35 | -16.07 | -58.20 | -43.0 | -43.1 | -40.1 | -42.1 | -21.7 | -21.0 |
| -30 | -11.62 | -43.14 | -34.4 | -33.7 | -31.2 | -31.5 | -20.9 | -20.1 |
| -25 | -6.90 | -32.71 | -33.9 | -28.6 | -29.3 | -25.8 | -19.2 | -19.6 |

Fitted from -60 to -45 dBm: IIP3 -18.8 dBm, OIP3 1.0 dBm, gain 19.75 dB.

## Before redesign: buffer alone

Run on 2026-12-25 with `make buffer-iip3` on commit d1d673e, extracted core, tt. Both spacings were one `signoff sim -j 3` of 18 runs, 786 s in all.

Tones 1 GHz +/- 1 MHz:

| input, dBuA per tone | tone out, dBm | IM3 out, dBm | IM3 at z, dBc | IM3 out, dBc | tone at y re z, dB |
|---|---|---|---|---|---|
| 30 | -41.27 | -132.03 | -94.0 | -90.8 | -48.3 |
| 35 | -36.28 | -116.72 | -83.7 | -80.4 | -48.3 |
| 40 | -31.28 | -101.60 | -73.5 | -70.3 | -48.3 |
| 45 | -26.30 | -86.39 | -63.3 | -60.1 | -48.3 |
| 50 | -21.36 | -71.84 | -53.8 | -50.5 | -48.3 |
| 55 | -16.51 | -58.48 | -45.6 | -42.0 | -48.3 |
| 60 | -11.80 | -48.63 | -41.1 | -36.8 | -48.3 |
| 65 | -6.99 | -44.47 | -42.7 | -37.5 | -48.3 |
| 70 | -1.98 | -48.00 | -51.7 | -46.0 | -48.3 |

Tones 1 GHz +/- 10 MHz:

| input, dBuA per tone | tone out, dBm | IM3 out, dBm | IM3 at z, dBc | IM3 out, dBc | tone at y re z, dB |
|---|---|---|---|---|---|
| 30 | -41.28 | -142.35 | -103.9 | -101.1 | -48.3 |
| 35 | -36.28 | -127.15 | -94.3 | -90.9 | -48.3 |
| 40 | -31.29 | -112.13 | -84.4 | -80.8 | -48.3 |
| 45 | -26.30 | -97.37 | -74.7 | -71.1 | -48.3 |
| 50 | -21.35 | -83.46 | -65.8 | -62.1 | -48.3 |
| 55 | -16.46 | -72.07 | -59.6 | -55.6 | -48.3 |
| 60 | -11.68 | -59.12 | -51.4 | -47.4 | -48.3 |
| 65 | -6.82 | -41.89 | -38.8 | -35.1 | -48.4 |
| 70 | -1.86 | -41.37 | -40.5 | -39.5 | -48.4 |

| tones | OIP3, dBm | fit from, dBuA | fit to, dBuA | tone out over the fit, dBm |
|---|---|---|---|---|
| 1 GHz +/- 1 MHz | 3.9 | 30 | 50 | -41.3 to -21.4 |
| 1 GHz +/- 10 MHz | 9.3 | 30 | 50 | -41.3 to -21.3 |

## Before redesign: reading of the sweeps

- The tone spacing moves the intercept by 4 dB at the same gain. IIP3 is -22.9 dBm with tones
  1 MHz apart and -18.8 dBm with tones 10 MHz apart (gain 19.74 and 19.75 dB). At -60 dBm per
  tone IM3 at x and y is about 9 dB stronger at 1 MHz (-80.7 against -89.7 dBc at x).
- The product at f2 - f1 is already present at x. At -60 dBm it is -34.0 dBc at 1 MHz and
  -44.0 dBc at 10 MHz, and it grows 5 dB for each 5 dB step, as a second-order product must.
  Its 2 MHz lies below the 10 MHz high-pass of the PMOS gate couplings, and its 20 MHz above.
- IM3 at rfout lies above IM3 at y, by 6.6 dB at 1 MHz and 7.3 dB at 10 MHz at -60 dBm, so the
  stages after y add to it.
- The buffer alone has an OIP3 of +3.9 dBm at 1 MHz and +9.3 dBm at 10 MHz, 7.1 and 8.3 dB above
  the OIP3 of the whole IP at the same spacing. At the same output level the buffer's own IM3
  therefore lies 14 to 17 dB below the IM3 at rfout of the whole IP, and most of that IM3 arises
  ahead of the buffer. The +3.9 dBm is above the bound of about +0.7 dBm that DR38 inferred
  from IM3 at z and rfout, and 6.8 dB short of the buffer's budget of the stretch IIP3 plus S21
  plus 3 dB, taken at tt's 19.7 dB.
- In the buffer bench the tone at y stays 48.3 to 48.4 dB below the tone at z at every level,
  so the core ahead of z is quiet there.

## Settling time of the two-tone runs

We checked the 150 ns settling time at the highest level, -25 dBm per tone. The runs were made on
2026-12-25 with `signoff sim`, `benches/iip3.sp` as committed in d1d673e and the configuration
that `make iip3` writes (`--at ptone=-25 --at fdelta=1meg,10meg --at settle=50n,100n,150n,300n`),
extracted core, tt.

| settling time, ns | tone out at 1 MHz, dBm | IM3 out at 1 MHz, dBm | tone out at 10 MHz, dBm | IM3 out at 10 MHz, dBm |
|---|---|---|---|---|
| 50 | -7.12 | -40.02 | -6.42 | -33.64 |
| 100 | -7.18 | -37.85 | -6.74 | -32.74 |
| 150 | -7.20 | -37.20 | -6.90 | -32.71 |
| 300 | -7.21 | -37.12 | -6.93 | -32.71 |

150 ns is the shortest of these that keeps the tone and IM3 at rfout within 0.1 dB of the 300 ns
run at both spacings. The inner nodes settle more slowly at this level. With tones 10 MHz apart,
IM3 at x moves by 0.8 dB and the product at f2 - f1 at x by 0.6 dB between 150 and 300 ns. The
fits use levels of -45 dBm and below.

## Where the IM3 comes from

We looked for the source of the IM3 with one level, -45 dBm per tone at 1 GHz +/- 1 MHz, on the
schematic at tt. The runs were made on 2026-12-25 with `signoff sim` and a copy of
`benches/iip3.sp` and of the schematic in a scratch folder outside the tree, in which the sizes
below were deck parameters; they are not reproducible from a make target. IIP3 is read from the
one level as -45 + (tone - IM3) / 2 at the load. The columns give IM3 in dBc at each node.

| change from the design | rfin | x | y | z | load | IIP3, dBm |
|---|---|---|---|---|---|---|
| none | -51.2 | -52.9 | -52.8 | -52.1 | -46.1 | -22.0 |
| tones 1 GHz +/- 10 MHz | -61.0 | -61.4 | -61.2 | -64.9 | -54.0 | -18.0 |
| input coupling 3.3 nF instead of 300 pF | -58.2 | -59.5 | -60.2 | -61.4 | -48.6 | -20.7 |
| output coupling 3.3 nF | -51.1 | -52.9 | -52.7 | -51.4 | -46.6 | -21.7 |
| every PMOS gate high-pass at 10 kHz (gate resistors x 1000) | -50.6 | -51.2 | -51.2 | -51.0 | -46.9 | -21.6 |
| INV5's gate high-pass alone at 10 kHz | -51.0 | -52.7 | -52.4 | -50.8 | -47.4 | -21.3 |
| INV5 1.5 times as wide | -51.1 | -52.8 | -52.7 | -51.5 | -47.7 | -21.1 |
| Rf_b 0.75 times | -51.1 | -52.9 | -52.7 | -52.0 | -46.4 | -21.8 |
| INV4 twice as wide, Rf_b halved | -51.1 | -52.8 | -53.0 | -54.4 | -43.0 | -23.5 |
| xc3 nine times the area (0.68 pF), INV3 0.95 times | -56.7 | -57.6 | -58.5 | -57.8 | -47.0 | -21.5 |
| INV3's NMOS half as wide | -62.0 | -62.1 | -61.5 | -55.5 | -44.3 | -22.9 |
| the same with xc3 0.68 pF, 10 MHz corner | -67.0 | -65.0 | -65.1 | -53.6 | -44.8 | -22.6 |

- The gate couplings' high-pass is not what separates the two spacings. With every PMOS gate
  coupled down to 10 kHz the inverters are complementary at 2 MHz, and IM3 does not move. The
  300 pF input coupling is: at 2 MHz it leaves rfin with a high source impedance, and a 3.3 nF
  coupling takes most of the way to the 10 MHz figures at rfin and y.
- The product at f2 - f1 at rfin is -18 dBc at -45 dBm. The drain currents of a second run of the
  same deck, fitted in the same way, show it is carried into x and y as a linear signal, through INV1's and INV2's NMOS, and that
  INV3, whose NMOS sees the core's largest swing at y, puts the second-order current into rfin.
- INV3's second-order current falls when its NMOS runs at a higher density, where its g2/g1 is
  lower (about 4.8 /V at 12 uA/um, 3.0 /V at 24 uA/um on a single finger). Halving the NMOS
  brings IM3 at y down by 9 to 12 dB. But every NMOS gate in the core sits at one DC level set
  by the common density J_n, so y rises by 66 mV, INV4 conducts twice its PMOS current, and
  rfout - rep moves by about +47 mV, beyond the trim range. A higher density for INV3 alone
  needs its NMOS gate biased apart from y and rfin's DC set another way, which is a change of
  the architecture.
- The buffer adds about 6 dB from z to the load. The buffer alone is 14 to 17 dB more linear
  than that (section above), so the buffer mixes the products that arrive at z rather than
  making its own.

## Attempt 1

INV3's PMOS coupled through ten times its gate capacitance: xc3 from 6 x 6 um (75 fF) to
18 x 18 um (0.68 pF), the gate resistor kept (177 kOhm, so the corner moves from 12 to
1.3 MHz), INV3 0.95 times as wide to hold the loop gain. On the schematic at -45 dBm (table
above) IM3 at y falls by 5.7 dB and at the load by 0.9 dB.

Drawn and extracted (`make layout`, `signoff run signoff/sloop_core.toml` SIGNOFF PASS, 2026-12-25),
it missed two binding rows:

- `startup`: 1401 ns at ss_cold (limit 1000), and `settle_stuck` 1043 ns at tt, because INV3's gate
  now settles with a 120 ns time constant (`signoff sim signoff/sloop_front.toml startup
  --corner ss_cold,tt`).
- `loop_pm_crossed`: 43.7 deg at ss_low, 85 C, 1.98 V (limit 45), against 46.6 deg before
  (`signoff sim signoff/crossings.toml sp noise stab`).

## Attempt 2

xc3 at 0.68 pF as in attempt 1, the gate resistor cut to 19.7 kOhm (six bars of 3.1 um) so
that the corner stays near 12 MHz and start-up keeps its time constant, INV3 0.9 times as wide
(4.5 and 9 um). Drawn and extracted, runs of 2026-12-25 on the extracted core:

| figure | before | attempt 2 |
|---|---|---|
| IM3 at y, -45 dBm, 1 MHz, dBc | -51.1 | -54.9 |
| IM3 at the load, -45 dBm, 1 MHz, dBc | -44.2 | -45.4 |
| IIP3 from the -45 dBm point, 1 MHz, dBm | -22.9 | -22.3 |
| `startup` at ss_cold, ns | 823.5 | 855.2 |
| `settle_stuck` at ss_cold, ns | 902.6 | 943.3 |
| `loop_pm_crossed`, deg | 46.6 | 46.3 |
| `f3db_crossed`, GHz | 1.526 | 1.522 |
| `s11_crossed`, dB | -9.31 | -9.07 |
| `nf_crossed`, dB | 4.952 | 4.931 |
| `loop_pm`, deg | 48.0 | 48.2 |
| `nf`, dB | 4.661 | 4.636 |

The two-tone run (`python3 benches/iip3_sweep.py front --levels=-50,-45,-40`) gave no fitted IIP3
from three levels because the -40 dBm level already bends, so the IIP3 is read from the -45 dBm
point. Every binding row is met, but the output gains only 1.2 dB of IM3 (0.6 dB of IIP3) for
0.24 dB of S11 and 0.3 degrees of loop margin at the crossed corners, where the margins asked of
the redesign (3 degrees and 0.1 GHz) were already not met (46.6 deg, 1.526 GHz). We did not
adopt it.


## Attempt 3

INV5 with a denser NMOS, so that its second-order term at the tones' difference comes close to
that of its coupled PMOS: NMOS 80 um in 2.5 um fingers (about twice J_n), PMOS 320 um, Rf_b
198 Ohm, R5 4.7 kOhm, the replica's NMOS fingers following, 0.34 mA more in INV5. Drawn and
extracted (`signoff run signoff/sloop_core.toml` SIGNOFF PASS), on 2026-12-25 it gave:

| figure, extracted core | before | attempt 3 |
|---|---|---|
| buffer alone, OIP3 at 1 GHz +/- 1 MHz, tt / ff_hot, dBm | 3.9 / 5.3 | 8.9 / 8.5 |
| buffer alone, OIP3 at 1 GHz +/- 10 MHz, tt / ss_cold / ff_hot, dBm | 9.3 / 9.6 / 7.8 | 10.5 / 13.4 / 10.1 |
| whole circuit, IIP3 at the -45 dBm point, 1 MHz / 10 MHz, dBm | -22.9 / -18.5 | -22.1 / -17.4 |
| iip3_transistor at tt (model bench, three levels), dBm | -22.97 | -22.22 |
| idd at tt, mA | 8.94 | 9.29 |

The sizes were chosen from 30 rows of trial sizes on a reduced buffer deck, and the binding rows of the
three corners and the crossings were met on `signoff sim` runs. The whole CI run of this design
on a clean clone then failed two checks, so it is not in the design:

- `booster_window_sigma_fine`: 11.3 mV at ss_cold, -40 C, 1.62 V against at most 10 mV (9.3 mV
  before). INV5's new finger count changes the order of the mismatch draws of the devices after
  it, and the fine source's sigma over 20 samples moved with it.
- The `model` bench at ss_cold stopped, because the operating point of its 1 GHz single-tone deck
  fell back to a transient one with the new INV5. The two-tone decks converge there with nodesets
  on the bias generator's nodes, and the model's decks do not have them yet.

## What the stretch row would need

The model (`doc/model.md`, extracted core, tt) gives the IIP3 that each product would allow
alone. The second-order current into rfin at the tones' difference allows -21.1 dBm, the
products at z and at the output at the difference -15.8 and -15.3 dBm, INV4's and INV3's own
cubics -16.1 and -14.4 dBm, and INV5's cubic -8.6 dBm. A -12 dBm intercept needs every one of
these well above -12 dBm, so no single stage's sizing reaches it. Two changes of the
architecture would remove the largest terms, and neither is built:

- Gate high-passes well below 2 MHz with start-up switches that short the gate resistors until
  the bias has settled. The model's check on the schematic with INV1, INV2, INV4 and INV5 coupled
  down to about 1 MHz moved the transistors' IIP3 from -22.0 to -19.8 dBm (start-up not run).
- INV3's NMOS at about twice J_n, with its gate fed from y through a level shift, so that its
  second-order current into rfin falls without moving the core's DC levels (table above: IM3 at
  y 9 to 12 dB lower).

The margins asked of the redesign at every point and crossing (S21 1 dB, edge 0.1 GHz, NF
0.3 dB, S11 1 dB, loop margin 3 degrees) are not all met: at the crossed corners the edge is
1.526 GHz, NF 4.952 dB and the loop margin 46.6 degrees on the extracted core (the README's CI
run), as before the attempts.
