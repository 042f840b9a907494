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

Run on 2026-12-25 with `make p1db TITLE="Current design"` on commit ba00c57, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| input P1dB at 0.6 GHz | -30.8 dBm | `make p1db TITLE="Current design"` | ba00c57 | extracted core |
| output P1dB at 0.6 GHz | -11.9 dBm | `make p1db TITLE="Current design"` | ba00c57 | extracted core |
| small-signal gain at 0.6 GHz, at -50 dBm | 19.97 dB | `make p1db TITLE="Current design"` | ba00c57 | extracted core |
| input P1dB at 0.9 GHz | -31.4 dBm | `make p1db TITLE="Current design"` | ba00c57 | extracted core |
| output P1dB at 0.9 GHz | -12.6 dBm | `make p1db TITLE="Current design"` | ba00c57 | extracted core |
| small-signal gain at 0.9 GHz, at -50 dBm | 19.84 dB | `make p1db TITLE="Current design"` | ba00c57 | extracted core |

At 0.6 GHz:

| input, dBm | output, dBm | gain, dB | change at y, dB | change at z, dB | HD2, dBc | HD3, dBc | drift, dB |
|---|---|---|---|---|---|---|---|
| -50 | -30.03 | 19.97 | +0.00 | +0.00 | -43.8 | -69.5 | -0.000 |
| -40 | -20.18 | 19.82 | +0.08 | -0.08 | -33.9 | -50.8 | -0.001 |
| -36 | -16.40 | 19.60 | +0.19 | -0.20 | -30.3 | -45.1 | -0.003 |
| -34 | -14.60 | 19.40 | +0.27 | -0.31 | -28.8 | -43.2 | -0.004 |
| -32 | -12.85 | 19.15 | +0.37 | -0.46 | -27.7 | -41.4 | -0.007 |
| -30 | -11.16 | 18.84 | +0.46 | -0.62 | -27.4 | -37.3 | -0.010 |
| -28 | -9.47 | 18.53 | +0.52 | -0.78 | -27.9 | -31.6 | -0.013 |
| -26 | -7.75 | 18.25 | +0.50 | -0.91 | -28.5 | -27.0 | -0.015 |
| -23 | -4.96 | 18.04 | +0.27 | -0.87 | -27.0 | -22.9 | -0.001 |
| -20 | -1.90 | 18.10 | -0.25 | -0.53 | -24.4 | -22.1 | -0.003 |

At 0.9 GHz:

| input, dBm | output, dBm | gain, dB | change at y, dB | change at z, dB | HD2, dBc | HD3, dBc | drift, dB |
|---|---|---|---|---|---|---|---|
| -50 | -30.16 | 19.84 | +0.00 | +0.00 | -40.4 | -72.6 | -0.000 |
| -40 | -20.32 | 19.68 | +0.05 | -0.09 | -30.6 | -54.1 | -0.001 |
| -36 | -16.57 | 19.43 | +0.13 | -0.23 | -27.1 | -47.7 | -0.003 |
| -34 | -14.78 | 19.22 | +0.19 | -0.36 | -25.6 | -44.4 | -0.005 |
| -32 | -13.06 | 18.94 | +0.26 | -0.52 | -24.6 | -40.0 | -0.008 |
| -30 | -11.40 | 18.60 | +0.32 | -0.72 | -24.3 | -34.8 | -0.011 |
| -28 | -9.74 | 18.26 | +0.34 | -0.91 | -25.0 | -29.8 | -0.014 |
| -26 | -8.05 | 17.95 | +0.31 | -1.07 | -26.8 | -25.7 | -0.017 |
| -23 | -5.25 | 17.75 | +0.07 | -1.01 | -27.9 | -21.7 | -0.001 |
| -20 | -2.13 | 17.87 | -0.40 | -0.62 | -24.0 | -20.1 | -0.003 |

## Blocker recovery: Current design

Run on 2026-12-25 with `make blocker TITLE="Current design"` on commit ba00c57, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| trim code from the search | 31 | `make blocker TITLE="Current design"` | ba00c57 | extracted core |
| move of rfout - rep, -20 dBm at 0.9 GHz for 200 ns | -57.5 mV | `make blocker TITLE="Current design"` | ba00c57 | extracted core |
| recovery to within 2 mV after the burst | 281 ns | `make blocker TITLE="Current design"` | ba00c57 | extracted core |
| switches of the source booster | 0 | `make blocker TITLE="Current design"` | ba00c57 | extracted core |
| switches of the fine booster | 2 | `make blocker TITLE="Current design"` | ba00c57 | extracted core |
| switches of the sink booster | 0 | `make blocker TITLE="Current design"` | ba00c57 | extracted core |

## Supply rejection: Current design

Run on 2026-12-25 with `make supply-rejection TITLE="Current design"` on commit e9eccfa, extracted core, tt.

| figure | value | command | commit | netlist |
|---|---|---|---|---|
| vdd to the load at 1 MHz, 300 pF couplings | -33.9 dB | `make supply-rejection TITLE="Current design"` | e9eccfa | extracted core |
| vdd to the load at 1 MHz, 3.3 nF couplings | -14.9 dB | `make supply-rejection TITLE="Current design"` | e9eccfa | extracted core |
| largest vdd to the load, 0.3 to 1.0 GHz, 300 pF couplings | 6.3 dB at 948 MHz | `make supply-rejection TITLE="Current design"` | e9eccfa | extracted core |
| largest vdd to the load, 0.3 to 1.0 GHz, 3.3 nF couplings | 6.3 dB at 948 MHz | `make supply-rejection TITLE="Current design"` | e9eccfa | extracted core |
| largest vdd to the load, 1 MHz to 3 GHz, 300 pF couplings | 7.2 dB at 1.69 GHz | `make supply-rejection TITLE="Current design"` | e9eccfa | extracted core |

| frequency | 300 pF, dB | 3.3 nF, dB |
|---|---|---|
| 1 MHz | -33.9 | -14.9 |
| 3 MHz | -15.0 | -5.7 |
| 10 MHz | -0.9 | 2.1 |
| 30 MHz | 4.1 | 4.7 |
| 100 MHz | 5.1 | 5.1 |
| 300 MHz | 5.3 | 5.3 |
| 600 MHz | 5.7 | 5.7 |
| 900 MHz | 6.2 | 6.2 |
| 1.5 GHz | 7.1 | 7.1 |
| 3 GHz | 2.7 | 2.7 |

Ripple at vdd that gives -100 dBm at the load, with 300 pF couplings:

| band | largest gain, dB | at | ripple limit, uV rms |
|---|---|---|---|
| 1 MHz to 10 MHz | -1.3 | 9.45 MHz | 2.6 |
| 10 MHz to 100 MHz | 5.1 | 94.7 MHz | 1.25 |
| 100 MHz to 1 GHz | 6.3 | 948 MHz | 1.08 |
| 1 GHz to 3 GHz | 7.2 | 1.69 GHz | 0.976 |

### Supply filtering

We hold a supply spur at rfout to -100 dBm, about -120 dBm referred to the input, near the sensitivity of a narrow-band sub-GHz receiver, so that a spur landing in the channel does not block it. Every 20 dB of spur that a system allows raises the limits below tenfold.

- From 100 MHz to 1 GHz the supply reaches the load with gain, so the ripple and noise on vdd must stay below 1.1 uV rms in any one tone there, and below 0.98 uV rms anywhere from 10 MHz to 3 GHz. A rail shared with logic that carries 1 mV in the band needs about 59 dB of filtering before vdd, for example an LC or RC section from the rail with its decoupling capacitor placed at the vdd pin, whose own resonance must lie outside 0.1 to 1 GHz.
- At 1 MHz, where a switching regulator's ripple sits, the 300 pF output coupling keeps most of the ripple off the load, and the limit is 0.11 mV rms. A larger output coupling lets more through: with 3.3 nF the limit is 0.012 mV rms.
- The gain modulation that a low-frequency ripple causes on a received signal is not measured here.
