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
