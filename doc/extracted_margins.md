# Loop margin, S11 and NF on the extracted core

The drawn core loads x and y with about 100 fF each to the rails, most of it the finger wiring of
INV1 and INV2, against the 25 and 20 fF that the schematic estimated. On the extracted core the
active-loop margin lost about 4.5 degrees, and with the input network of the crossing mend
(1.5 pF on the input, a 100 Ohm and 0.3 pF snubber) it missed the specification's 45 degrees at
ss_cold, 85 C, 1.98 V (44.9) and at the ss crossing with low passives (43.0), while S11 missed at
the ff crossing with high passives (-7.7 dB).

The snubber is the loop's lead network. Above its zero the input node is resistive, so the loop
gain with rfin open stops integrating before the x and y poles add their phase. Capacitance moved
from the input capacitor into the snubber therefore widens the margin and also lowers the shunt
susceptance that limits S11 at 1 GHz. It costs noise, because the snubber's conductance at
0.9 GHz grows with R C^2, and at the ff crossing with high passives NF reached 5.008 dB on the way.
More INV1 current trades margin for noise at about the same rate, so it was not taken.

Each variant below was drawn, extracted and run with `signoff sim` at four points (stab at
ss_cold and ss_low, 85 C, 1.98 V; sp at ff_hot and ff_high, 85 C, 1.62 V) and, from y1 on, noise
at ff_high and at ss_cold, 85 C, 1.62 V. All figures are from the extracted core, run on
2026-12-24. ss_low and ff_high are the corners of `signoff/crossings.toml`.

| variant | input C | snubber | INV1 | PM ss_cold | PM ss_low | S11 ff_hot | S11 ff_high | edge ff_high | NF ff_high | NF ss_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| crossing mend as handed over | 27 um, 1.5 pF | 100 Ohm, 0.3 pF | 2.7 mA | 44.87 | 43.03 | -11.03 | -7.68 | 1.562 | | |
| input C 30 um | 1.8 pF | 100 Ohm, 0.3 pF | 2.7 mA | 49.58 | 47.61 | -9.83 | -6.75 | 1.463 | | |
| INV3 coupling 4.5 um | 1.5 pF | 100 Ohm, 0.3 pF | 2.7 mA | 47.07 | 45.66 | -10.27 | -7.26 | 1.527 | | |
| snubber 17 um | 1.5 pF | 100 Ohm, 0.58 pF | 2.7 mA | 50.80 | 48.61 | -10.55 | -7.81 | 1.457 | | |
| v7 | 1.25 pF | 100 Ohm, 0.58 pF | 2.7 mA | 48.02 | 45.95 | -11.34 | -8.48 | 1.513 | | |
| v8 | 1.15 pF | 100 Ohm, 0.8 pF | 2.7 mA | 50.81 | 48.94 | -11.56 | -9.18 | 1.481 | | |
| v12 | 0.97 pF | 100 Ohm, 0.8 pF | 2.7 mA | 48.07 | 46.48 | -12.36 | -9.89 | 1.529 | 5.008 | 4.715 |
| w1 | 0.97 pF | 150 Ohm, 0.51 pF | 2.7 mA | 42.06 | 40.44 | -12.72 | -9.51 | 1.624 | 4.656 | 4.367 |
| x1 | 0.97 pF | 50 Ohm, 0.8 pF | 2.7 mA | 48.22 | 45.73 | -11.52 | -8.63 | 1.496 | 4.897 | 4.603 |
| y1 | 0.97 pF | 100 Ohm, 0.8 pF | 3.0 mA | 44.91 | 43.66 | -12.96 | -10.39 | 1.549 | 4.792 | 4.505 |
| y3 | 0.97 pF | 100 Ohm, 0.9 pF | 3.0 mA | 46.36 | 45.34 | -12.87 | -10.59 | 1.530 | 4.904 | 4.615 |
| z1, taken | 0.97 pF | 100 Ohm, 0.76 pF | 2.7 mA | 47.37 | 45.72 | -12.38 | -9.80 | 1.539 | 4.961 | 4.668 |

Loop margins in degrees, S11 and NF in dB, edges in GHz. The figures of z1 at every corner and
point are in the CI run of the README. The crossed points keep rows in
`signoff/crossings.toml`: S11, loop margin, edge and NF at both crossed corners and all four
points of temperature and supply.

## Inner nodes

One transient of the extracted core at ss_cold with its temperature and supply at 85 C and
1.98 V, the point of least loop margin, with a 20 mV step through the 50 Ohm source and a 20 ps
step, saved rfin, x, y and rfout. After the edge y overshoots by 29 % and rings at about 2 GHz
for two cycles, and every node is settled within 1 ns; what follows is the 300 pF coupling's
high-pass. The run used a scratch deck that is not kept.
