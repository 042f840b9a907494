# Crossed corners

The block benches `sp`, `noise`, `stab`, `startup` and `chain` are run once, outside CI, with
transistors and passives on opposite corners: ss with res and cap low (ss_low) and ff with res
and cap high (ff_high), each at -40 and 85 C and at 1.62 and 1.98 V. The crossings that the
locked corners already cover with matched passives (ss at -40 C and 1.62 V, ff at 85 C and
1.62 V, both with their own passives) run beside them, since the transient benches otherwise
see ff_hot only at 1.98 V. `make crossings` runs them through `signoff sim` on the schematic
and writes this record. A figure outside the specification's limit is marked with an asterisk.
A crossing that missed keeps a row in `signoff/crossings.toml`, which CI runs.

## Before the mend

Run on 2026-12-24 from the saved output of `signoff sim` runs of the same benches and points, schematic.

| corner | C, V | S21 dB | S11 dB | edge GHz | K | mu | NF dB | loop PM deg | buffer PM deg | settle ns | stuck ns | dip ns | cycles | offset mV | gain dB | idd mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_high | -40, 1.62 | 20.33 | -10.92 | 1.931 | 7.446 | 2.279 | 3.15 | 63.35 | 73.84 | 715.5 | 651.5 | 366.6 | 39 | 0.8113 | 19.89 | 6.084 |
| ff_high | -40, 1.98 | 21.06 | -12.13 | 2.047 | 7.142 | 2.364 | 3.087 | 61.67 | 73.83 | 599.1 | 831.1 | 491 | 39 | 0.8166 | 20.6 | 6.591 |
| ff_high | 85, 1.62 | 18.43 | -7.916 * | 1.614 | 9.582 | 2.132 | 4.729 | 67.82 | 77.21 | 635.8 | 761.8 | 539 | 39 | 0.9381 | 18.38 | 8.263 |
| ff_high | 85, 1.98 | 19.05 | -8.665 | 1.685 | 9.268 | 2.182 | 4.654 | 66.75 | 76.82 | 473 | 890 | 543 | 39 | 1.111 | 18.97 | 8.769 |
| ff_hot | 85, 1.62 | 18.05 | -10.91 | 2.159 | 10.88 | 2.988 | 4.16 | 66.81 | 77.56 | 445.1 | 519.1 | 363 | 39 | 0.752 | 17.95 | 11.5 |
| ss_cold | -40, 1.62 | 22.58 | -15.46 | 2.27 | 4.942 | 1.925 | 3.147 | 51.8 | 63.61 | 761 | 741 | 439 | 39 | 0.8417 | 22.3 | 6.191 |
| ss_low | -40, 1.62 | 21.42 | -15.16 | 3.005 | 5.638 | 2.599 | 2.745 | 50.49 | 63.93 | 559.2 | 507.2 | 255 | 39 | 0.7656 | 21.14 | 8.646 |
| ss_low | -40, 1.98 | 22.02 | -13.2 | 3.195 | 5.332 | 2.662 | 2.679 | 48.15 | 63.75 | 424.9 | 410.9 | 313 | 39 | 0.01729 | 21.82 | 9.32 |
| ss_low | 85, 1.62 | 21.52 | -15.59 | 2.901 | 5.879 | 2.444 | 3.874 | 49.01 | 64.43 | 524.7 | 336.7 | 359 | 39 | 0.8723 | 21.36 | 11.6 |
| ss_low | 85, 1.98 | 22.01 | -13.89 | 3.07 | 3.046 | 1.96 | 3.799 | 47.24 | 63.87 | 417.7 | 473.7 | 319 | 39 | 1.409 | 21.89 | 12.24 |

Misses: S11 dB -7.916 at ff_high 85 1.62.

## After the mend

Run on 2026-12-24 with `make crossings`, schematic.

| corner | C, V | S21 dB | S11 dB | edge GHz | K | mu | NF dB | loop PM deg | buffer PM deg | settle ns | stuck ns | dip ns | cycles | offset mV | gain dB | idd mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_high | -40, 1.62 | 19.25 | -12.25 | 2.132 | 8.783 | 2.279 | 3.062 | 62.75 | 73.83 | 726.7 | 644.7 | 361.2 | 39 | 0.8148 | 18.97 | 6.084 |
| ff_high | -40, 1.98 | 19.97 | -13.59 | 2.26 | 8.388 | 2.363 | 2.997 | 61.12 | 73.82 | 612.1 | 860.1 | 519 | 39 | 0.8197 | 19.65 | 6.59 |
| ff_high | 85, 1.62 | 17.43 | -8.906 | 1.774 | 11.54 | 2.132 | 4.624 | 67.16 | 77.19 | 680.6 | 800.6 | 575 | 39 | 0.9411 | 17.43 | 8.263 |
| ff_high | 85, 1.98 | 18.03 | -9.733 | 1.85 | 11.11 | 2.182 | 4.544 | 66.13 | 76.8 | 507 | 926.1 | 581 | 39 | 1.114 | 18.01 | 8.769 |
| ff_hot | 85, 1.62 | 16.89 | -12.22 | 2.402 | 12.71 | 2.988 | 4.157 | 65.65 | 77.54 | 472.4 | 548.5 | 388.4 | 39 | 0.7552 | 16.85 | 11.5 |
| ss_cold | -40, 1.62 | 21.27 | -16.86 | 2.517 | 5.789 | 1.924 | 3.035 | 52.02 | 63.6 | 780.3 | 740.3 | 439 | 39 | 0.8408 | 21.02 | 6.192 |
| ss_low | -40, 1.62 | 20.01 | -15.97 | 3.341 | 6.549 | 2.599 | 2.71 | 49.86 | 63.92 | 572 | 508 | 259 | 39 | 0.7642 | 19.84 | 8.647 |
| ss_low | -40, 1.98 | 20.61 | -13.77 | 3.556 | 5.202 | 2.567 | 2.641 | 47.41 | 63.74 | 441.1 | 453.1 | 318.7 | 39 | 0.01592 | 20.49 | 9.32 |
| ss_low | 85, 1.62 | 20.14 | -16.68 | 3.212 | 6.843 | 2.443 | 3.823 | 48.81 | 64.42 | 405.4 | 433.4 | 383 | 39 | 0.8711 | 20.03 | 11.6 |
| ss_low | 85, 1.98 | 20.63 | -14.74 | 3.401 | 3.414 | 2.055 | 3.746 | 47 | 63.86 | 441.1 | 497.1 | 343 | 39 | 1.407 | 20.57 | 12.24 |

Misses: none.

## On the extracted core

Since the core is drawn, `signoff/crossings.toml` simulates its extracted netlist, and CI holds
S11, the active-loop margin, the edge and NF to the specification's limits at both crossed
corners and all four points; the figures are in the README's CI run and the tuning that brought
them there in `doc/extracted_margins.md`.

The transient benches were run once more at the crossed corners on the extracted core, with the
proportional boosters and the input network of DR34: `signoff sim signoff/crossings.toml
startup` at all four points of each crossed corner and `chain` at each corner's own point, on
2026-12-24 (commit 6bb9eda; its circuit equals that of the README's CI run).

| corner | C, V | settle ns | stuck ns | booster switchings | cycles | offset mV | gain dB | idd mA |
|---|---|---|---|---|---|---|---|---|
| ss_low | -40, 1.62 | 694.1 | 519.6 | 2 | 39 | 0.58 | 19.48 | 8.56 |
| ss_low | -40, 1.98 | 561.1 | 485.6 | 2 | | | | |
| ss_low | 85, 1.62 | 440.0 | 444.6 | 2 | | | | |
| ss_low | 85, 1.98 | 460.3 | 528.4 | 2 | | | | |
| ff_high | -40, 1.62 | 1626.6 * | 636.6 | 2 | | | | |
| ff_high | -40, 1.98 | 1604.8 * | 904.6 | 2 | | | | |
| ff_high | 85, 1.62 | 737.5 | 833.5 | 2 | 39 | 0.58 | 16.99 | 8.36 |
| ff_high | 85, 1.98 | 585.7 | 967.4 | 2 | | | | |

The chain ran at each corner's own point only (ss_low at -40 C, 1.62 V; ff_high at 85 C,
1.62 V). Misses: start-up at ff_high, -40 C, at both supplies. There rfout - rep stays near
-28 mV for about a microsecond after the main source turns off and then closes slowly: the case
from the bias's zero-current state settles at 1.63 us, and the ramp is still 10 mV off at the
end of the 2.3 us run. The next section traces and mends it.

## Mending the start-up tail

The waveforms of the held case at ff_high, -40 C, 1.62 V (extracted core, 20 ps step) show the
fine source delivering about 1 uA while rfin sits 60 mV low. At this crossing the references of
the boosters, set from vbp, are at their smallest and the PMOS thresholds at their largest, so
the fine mirror's 4 x 2.5 uA all went into the 50 kOhm resistor on its output gate, and the gate
never pulled far enough below vdd to turn the output device on. INV3 alone then moved the 300 pF
coupling. The main source showed the same starving in a milder form (270 uA at most, against 1.5
mA at ff_hot).

Each attempt changed only the sizes of `ip/input_start.sp`. The start-up figure is the held case
at ff_high, -40 C, 1.62 V from a copy of the `startup` deck at a 20 ps step, and the largest
currents come from a copy of the `window` deck at the same point, both on the extracted core.

| attempt | change | settle, held (ns) | fine source, largest (uA) | main source, largest (uA) |
|---|---|---|---|---|
| design | | 1626.6 | 1.5 | 270 |
| A | fine gate resistor 150 kOhm (l = 144 um) | 1130.0 | 148 | 270 |
| C | fine mirror x8, fine gate resistor 100 kOhm | 1016.3 | 278 | 270 |
| E | both gate resistors 150 kOhm | 1020.4 | 148 | 391 |
| D | fine mirror x8, both gate resistors 150 kOhm | 909.5 | 325 | 391 |

Every attempt switched each booster exactly twice. D was kept. The larger resistors slow each
output gate's release a little, and the doubled fine mirror doubles the fine loop's gain, so D was
run at every crossed point and locked corner, and its inner nodes at ss_cold and ff_hot (the
largest fine gains, 23 and 20 mS at the window against 9 mS before) were saved at a 20 ps step.
They show each source turning on once and off once in both the held and the ramp case, without
ringing, and rfout - rep settling without chatter.

`signoff sim` of `startup` at both crossed corners and four points, and of `startup`,
`startup_dip`, `window` (with its 20 samples), `sp`, `noise` and `chain` at the locked corners, on
2026-12-24 with D (the circuit of commit 8d5a374), extracted core:

| corner | C, V | settle ns | stuck ns | booster switchings |
|---|---|---|---|---|
| ss_low | -40, 1.62 | 600.1 | 519.6 | 2 |
| ss_low | -40, 1.98 | 434.3 | 485.6 | 2 |
| ss_low | 85, 1.62 | 404.8 | 444.3 | 2 |
| ss_low | 85, 1.98 | 442.7 | 528.5 | 2 |
| ff_high | -40, 1.62 | 906.6 | 636.6 | 2 |
| ff_high | -40, 1.98 | 741.8 | 904.6 | 2 |
| ff_high | 85, 1.62 | 701.7 | 833.5 | 2 |
| ff_high | 85, 1.98 | 595.5 | 967.4 | 2 |
| tt | 27, 1.80 | 501.7 | 629.2 | 2 |
| ss_cold | -40, 1.62 | 804.9 | 746.3 | 2 |
| ff_hot | 85, 1.98 | 344.4 | 638.0 | 2 |

After the supply dip the locked corners settle in 441.7, 446.7 and 386.3 ns (tt, ss_cold,
ff_hot) with two switchings of each booster. The window's least margin is 54.6 mV (ss_cold) and
62.7 mV over the 20 samples at tt, and the largest current at rest 704 nA (ff_hot). At tt S21 and
NF are those of the design (19.82 dB, 3.7506 dB at 27 C, 1.80 V), and the chain calibrates in 39
cycles to 0.54 mV. Misses: none. Start-up at ss_cold, the tightest locked case, went from 966 to
805 ns.

## With the bias's headroom detector and the sink mend

The bias's headroom detector (DR40) and the sink's new reference (DR41) change the start-up, so
the `startup` bench was run once more at both crossed corners and all four points, extracted
core: `signoff sim signoff/crossings.toml startup --corner ff_high,ss_low --at temp=-40,85 --at
vdd=1.62,1.98 -j 1` on 2026-12-25, on the circuit of commit 4d52ab2. The bench now holds the
supply-dip case too, which no earlier crossed run had.

| corner | C, V | settle ns | stuck ns | dip ns | booster switchings | switchings after the dip |
|---|---|---|---|---|---|---|
| ss_low | -40, 1.62 | 613.0 | 585.9 | 292.1 | 2 | 2 |
| ss_low | -40, 1.98 | 465.8 | 388.4 | 359.9 | 2 | 2 |
| ss_low | 85, 1.62 | 474.3 | 490.7 | 294.0 | 2 | 2 |
| ss_low | 85, 1.98 | 357.2 | 461.1 | 368.5 | 2 | 2 |
| ff_high | -40, 1.62 | 913.9 | 676.1 | 527.6 | 2 | 4 |
| ff_high | -40, 1.98 | 804.3 | 807.9 | 521.8 | 2 | 2 |
| ff_high | 85, 1.62 | 663.0 | 726.3 | 261.0 | 2 | 2 |
| ff_high | 85, 1.98 | 569.2 | 888.9 | 580.9 | 2 | 2 |

Misses: none. The same run with the sink of commit c732573 (headroom detector, first sink
reference) gave the same settling times within 1.1 ns except the stuck case, which took 615.2,
393.1, 509.0 and 459.0 ns at ss_low and 677.4, 807.7, 726.2 and 888.4 ns at ff_high, in the order
of the table.

After the dip at ff_high, -40 C, 1.62 V the main source switched four times in both runs. Its
output gate was read in the run of commit c732573 (50 ps step). The bias releases near 1.57 V,
close to the top of the supply's 1 us ramp, the source turns on at 3.832 us, and its drive falls
from 0.87 V to 0.22 V by 3.868 us. Just after the ramp's corner at 3.85 us, rfout - rep moves by
about 12 mV, the drive rises once more to 0.57 V and decays without ringing by 3.90 us, and
rfout - rep settles 528 ns after the supply is back. Two copies of that deck with only the
supply changed, one rising over 2 us and one rounding its last 0.2 V over 0.5 us, switched each
booster exactly twice and settled without a second turn-on. We read the second turn-on as the
corner of an ideal supply ramp meeting the source's release. No crossed row counts switchings,
and the locked corners hold them to two in CI.

## Wake from power-down

The `wake` and `pd` benches were run once at the two crossed corners, outside CI, from a scratch
copy of `signoff/crossings.toml` with both benches added (`signoff sim build/crossings_pd.toml
wake pd --corner ss_low,ff_high -j 4`, extracted core), first with code 100000 held (commit
902d2bb) and then with code 111111, which the `wake` bench now holds because the DAC's restart
makes it the slowest code.

| point | ss_low, 100000 | ss_low, 111111 | ff_high, 100000 | ff_high, 111111 |
|---|---|---|---|---|
| -40 C, 1.62 V | 646.5 ns | 649.9 ns | 997.1 ns | 1006.4 ns, missed |
| -40 C, 1.98 V | 512.4 ns | 516.3 ns | 926.1 ns | 935.2 ns |
| 85 C, 1.62 V | 499.7 ns | 506.1 ns | 741.8 ns | 757.8 ns |
| 85 C, 1.98 V | 424.8 ns | 431.0 ns | 692.3 ns | 707.9 ns |

ff with high passives at -40 C, 1.62 V misses 1 us by 6 ns with code 111111. It is listed here and
not mended: the bias takes about 200 ns to release vbp after pd falls, and the last millivolts
settle as in that corner's start-up from the zero-current state, the slowest crossed start-up
before (914 ns). Each booster turned on and off once at every point. The current with pd high
was 0.016 to 0.018 uA at ss_low and at most 25.6 uA at ff_high, 85 C. The locked corners' wake
at -40 C and 85 C, 1.62 V (the row runs at each corner's nominal point) read 541 to 877 ns with
code 100000.
