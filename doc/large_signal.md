# Large-signal figures

These figures are taken on the extracted core (Magic, capacitance only) with the other blocks as
schematics and their estimated wire loads, at tt (1.80 V, 27 C), through `signoff sim`. The runs
drive rfin from a 50 Ohm source through 300 pF and read rfout across a 50 Ohm load through
300 pF, with the comparator idle, unless a bench says otherwise below. Each section names the
make target that wrote it, its commit and its netlist. `TITLE=...` names the section, the
targets run with `-j 2`, and `make large-signal` runs all three.

- Input P1dB (`make p1db`, `benches/p1db.sp`). One tone at 0.6 and 0.9 GHz, swept in level, with
  code 100000. Each run starts from the operating point, and the tone is fitted with its second
  and third harmonics over 300 to 400 ns and 400 to 500 ns, after rfin and the gate networks have
  taken up their large-signal shift. Gain is the power in the load over the power available from
  the source, from the later window. The small-signal gain is that of the lowest level, and the
  input P1dB is where the gain has fallen 1 dB below it. The drift column is the tone's change
  between the two windows, and the y and z columns give the change of each node's gain from the
  lowest level, which shows the stage that compresses.
- Supply rejection (`make supply-rejection`, `benches/supply.sp`). An AC signal on vdd, which feeds
  the whole IP with the bias, from 1 MHz to 3 GHz at 40 points a decade, with code 100000. The
  gain is the voltage across the load over the voltage on vdd, once with the 300 pF couplings and
  once with the AC benches' 3.3 nF.
- Blocker recovery (`make blocker`, `benches/blocker.sp`). The trim code is first found by the
  SAR's search on operating points, which gives the code that calibration reaches without
  mismatch, and the transient starts from the operating point at that code. A -20 dBm tone at
  0.9 GHz then arrives at 100 ns and lasts 200 ns (180 periods). The step is at most 20 ps. The
  move is the largest departure of rfout - rep, averaged over one period of the tone, from its
  mean over the 50 ns before the burst, and the recovery is the time from the end of the burst
  until it stays within 2 mV of that mean. A switch is an on or off transition of a booster's
  output drive, counted as in the start-up rows. The search leaves out the comparator, whose
  trip point without mismatch lies within a few uV of zero (row `cmp_trip`).

## Input P1dB: Current design

Run on 2026-12-25 with `make p1db TITLE="Current design"` on commit f0c11b4, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| input P1dB at 0.6 GHz | -30.8 dBm | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |
| output P1dB at 0.6 GHz | -11.9 dBm | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |
| small-signal gain at 0.6 GHz, at -50 dBm | 19.96 dB | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |
| input P1dB at 0.9 GHz | -31.4 dBm | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |
| output P1dB at 0.9 GHz | -12.6 dBm | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |
| small-signal gain at 0.9 GHz, at -50 dBm | 19.82 dB | `make p1db TITLE="Current design"` | f0c11b4 | extracted core |

At 0.6 GHz:

| input, dBm | output, dBm | gain, dB | change at y, dB | change at z, dB | HD2, dBc | HD3, dBc | drift, dB |
|---|---|---|---|---|---|---|---|
| -50 | -30.04 | 19.96 | +0.00 | +0.00 | -43.7 | -69.5 | -0.000 |
| -40 | -20.19 | 19.81 | +0.08 | -0.08 | -33.9 | -50.9 | -0.001 |
| -36 | -16.41 | 19.59 | +0.18 | -0.20 | -30.2 | -45.1 | -0.003 |
| -34 | -14.60 | 19.40 | +0.27 | -0.31 | -28.7 | -43.2 | -0.004 |
| -32 | -12.86 | 19.14 | +0.37 | -0.46 | -27.7 | -41.4 | -0.007 |
| -30 | -11.17 | 18.83 | +0.46 | -0.62 | -27.3 | -37.2 | -0.010 |
| -28 | -9.48 | 18.52 | +0.51 | -0.78 | -27.8 | -31.6 | -0.013 |
| -26 | -7.76 | 18.24 | +0.50 | -0.91 | -28.5 | -27.0 | -0.015 |
| -23 | -4.98 | 18.02 | +0.27 | -0.88 | -27.1 | -22.8 | -0.001 |
| -20 | -1.91 | 18.09 | -0.25 | -0.54 | -24.4 | -22.0 | -0.003 |

At 0.9 GHz:

| input, dBm | output, dBm | gain, dB | change at y, dB | change at z, dB | HD2, dBc | HD3, dBc | drift, dB |
|---|---|---|---|---|---|---|---|
| -50 | -30.18 | 19.82 | +0.00 | +0.00 | -40.4 | -72.8 | -0.000 |
| -40 | -20.34 | 19.66 | +0.05 | -0.09 | -30.6 | -54.3 | -0.001 |
| -36 | -16.59 | 19.41 | +0.13 | -0.23 | -27.1 | -47.9 | -0.003 |
| -34 | -14.80 | 19.20 | +0.19 | -0.36 | -25.6 | -44.5 | -0.005 |
| -32 | -13.08 | 18.92 | +0.25 | -0.52 | -24.6 | -40.1 | -0.008 |
| -30 | -11.42 | 18.58 | +0.31 | -0.72 | -24.3 | -34.8 | -0.011 |
| -28 | -9.76 | 18.24 | +0.33 | -0.91 | -25.0 | -29.9 | -0.015 |
| -26 | -8.07 | 17.93 | +0.30 | -1.08 | -26.8 | -25.8 | -0.017 |
| -23 | -5.28 | 17.72 | +0.06 | -1.03 | -28.1 | -21.8 | -0.001 |
| -20 | -2.15 | 17.85 | -0.41 | -0.63 | -24.2 | -20.1 | -0.003 |

## Supply rejection: Current design

Run on 2026-12-25 with `make supply-rejection TITLE="Current design"` on commit f0c11b4, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| vdd to the load at 1 MHz, 300 pF couplings | -33.8 dB | `make supply-rejection TITLE="Current design"` | f0c11b4 | extracted core |
| vdd to the load at 1 MHz, 3.3 nF couplings | -14.9 dB | `make supply-rejection TITLE="Current design"` | f0c11b4 | extracted core |
| largest vdd to the load, 0.3 to 1.0 GHz, 300 pF couplings | 6.4 dB at 948 MHz | `make supply-rejection TITLE="Current design"` | f0c11b4 | extracted core |
| largest vdd to the load, 0.3 to 1.0 GHz, 3.3 nF couplings | 6.3 dB at 948 MHz | `make supply-rejection TITLE="Current design"` | f0c11b4 | extracted core |
| largest vdd to the load, 1 MHz to 3 GHz, 300 pF couplings | 7.2 dB at 1.69 GHz | `make supply-rejection TITLE="Current design"` | f0c11b4 | extracted core |

| frequency | 300 pF, dB | 3.3 nF, dB |
|---|---|---|
| 1 MHz | -33.8 | -14.9 |
| 3 MHz | -14.9 | -5.7 |
| 10 MHz | -0.9 | 2.1 |
| 30 MHz | 4.1 | 4.7 |
| 100 MHz | 5.1 | 5.1 |
| 300 MHz | 5.4 | 5.3 |
| 600 MHz | 5.8 | 5.7 |
| 900 MHz | 6.3 | 6.2 |
| 1.5 GHz | 7.2 | 7.1 |
| 3 GHz | 2.7 | 2.7 |

Ripple at vdd that gives -100 dBm at the load, with 300 pF couplings:

| band | largest gain, dB | at | ripple limit, uV rms |
|---|---|---|---|
| 1 MHz to 10 MHz | -1.3 | 9.45 MHz | 2.6 |
| 10 MHz to 100 MHz | 5.1 | 94.7 MHz | 1.25 |
| 100 MHz to 1 GHz | 6.4 | 948 MHz | 1.07 |
| 1 GHz to 3 GHz | 7.2 | 1.69 GHz | 0.972 |

### Supply filtering

We hold a supply spur at rfout to -100 dBm, about -120 dBm referred to the input, near the sensitivity of a narrow-band sub-GHz receiver, so that a spur landing in the channel does not block it. Every 20 dB of spur that a system allows raises the limits below tenfold.

- From 100 MHz to 1 GHz the supply reaches the load with gain, so the ripple and noise on vdd must stay below 1.1 uV rms in any one tone there, and below 0.97 uV rms anywhere from 10 MHz to 3 GHz. A rail shared with logic that carries 1 mV in the band needs about 59 dB of filtering before vdd, for example an LC or RC section from the rail with its decoupling capacitor placed at the vdd pin, whose own resonance must lie outside 0.1 to 1 GHz.
- At 1 MHz, where a switching regulator's ripple sits, the 300 pF output coupling keeps most of the ripple off the load, and the limit is 0.11 mV rms. A larger output coupling lets more through: with 3.3 nF the limit is 0.012 mV rms.
- The gain modulation that a low-frequency ripple causes on a received signal is not measured here.

## Blocker recovery: Current design

Run on 2026-12-25 with `make blocker TITLE="Current design"` on commit aed36b2, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| trim code from the search | 31 | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
| move of rfout - rep, -20 dBm at 0.9 GHz for 200 ns | -57.3 mV | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
| recovery to within 2 mV after the burst | 280 ns | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
| switches of the source booster | 0 | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
| switches of the fine booster | 2 | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
| switches of the sink booster | 0 | `make blocker TITLE="Current design"` | aed36b2 | extracted core |
