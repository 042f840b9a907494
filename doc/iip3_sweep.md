# Two-tone sweep

The IIP3 of the schematic is taken from a level sweep of two tones at 0.999 and 1.001 GHz,
each of the power in the table available from a 50 Ohm source, at tt (1.80 V, 27 C), with
code 100000 and the comparator idle. `make iip3` runs `benches/iip3.sp` through `signoff sim`
at every level and fits the tones and the IM3 products over the last 500 ns of each run,
one period of the beat, with a 10 ps step. Output powers are read across the 50 Ohm load. The weaker tone and the
stronger IM3 product are shown. IIP3 comes from a 1:1 line through the tone and a 3:1 line
through IM3, fitted over the longest run of adjacent levels whose local slopes stay within 10 %
of 1 and 3. The columns for y and z give IM3 relative to the tone at those nodes.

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
