# Supply ramp and inrush

The bias generator holds vbp at vdd until it can regulate, so the core carries no current while
the supply is too low for the constant-gm loop and its replica amplifier. The `ramp` bench ramps
vdd from 0 to 1.98 V in 100 us with en low and code 100000, and prints the largest supply
current over the ramp from a transient (an operating point would hide which state the bias is
in). The project row `idd_ramp` holds it to 11 mA at tt, and `idd_ramp_corners` prints it at
every corner.

![Supply current, vbp and rfout over the ramp at tt](plots/inrush.png)

The curve is drawn by `make datasheet-plots` from the `ramp` bench's run at tt. Below about
1.0 V nothing conducts. From 1.0 to 1.48 V the bias, the trim DAC's unit sources and the
comparator's preamplifier draw up to 0.7 mA while vbp stays within 0.09 V of vdd. At about
1.48 V the detector releases vbp, the core starts, and the current steps to its operating value,
which then rises with the supply to 9.1 mA at 1.98 V.

## Figures

Run on 2026-12-25 with `signoff sim signoff/sloop_front.toml ramp --corner tt,ss_cold,ff_hot
--samples 0` on commit c441fe0, extracted core.

| corner | largest current, mA | at vdd, V |
|---|---|---|
| tt | 9.15 | 1.98 |
| ss_cold | 6.72 | 1.98 |
| ff_hot | 12.39 | 1.98 |

In every corner the largest current is the operating current at the top of the ramp. The
specification limits the supply current at typical only. A ramp of 200 us gave 9.08 mA at tt
against 9.12 mA for 100 us, 0.4 % apart, so 100 us is quasi-static (a copy of the deck with the
ramp and run twice as long, on commit 4234476, extracted core).

## Release and hold

The detector's release on a rising supply and its hold on a falling one, from a copy of the ramp
deck that rises in 100 us, holds for 10 us and falls in 100 us, run outside CI with the
extracted core. The bias in these runs differs from that of commit 4234476 only in the junction
areas of xhk; ss_cold and ss_low were run again on the committed bias and agree within 1 mV. The stuck state is the range where the same ramp drew
more than 1.15 times the operating current at 1.98 V with the bias of commit 89027bd, which had
no detector.

| corner | C | release, V | hold, V | stuck state before, rising, V | stuck state before, falling, V | largest current before, mA |
|---|---|---|---|---|---|---|
| tt | 27 | 1.483 | 1.431 | 1.008 to 1.356 | 1.009 to 1.299 | 29.8 |
| ss_cold | -40 | 1.490 | 1.443 | 1.169 to 1.418 | 1.138 to 1.363 | 20.0 |
| ff_hot | 85 | 1.499 | 1.434 | 0.927 to 1.301 | 0.927 to 1.246 | 39.9 |
| tt | -40 | 1.502 | 1.454 | 1.142 to 1.404 | 1.101 to 1.345 | 27.2 |
| ss, res and cap high | 85 | 1.443 | 1.392 | 0.985 to 1.314 | 0.985 to 1.263 | 23.6 |
| ff, res and cap low | -40 | 1.524 | 1.474 | 1.119 to 1.371 | 1.057 to 1.308 | 37.4 |
| ss_low (res and cap low) | -40 | 1.567 | 1.516 | 1.170 to 1.445 | 1.175 to 1.401 | 24.0 |
| ff_high (res and cap high) | 85 | 1.398 | 1.344 | 0.874 to 1.263 | 0.875 to 1.195 | 34.2 |

The release lies 72 mV or more above the top of the stuck state, and the hold 80 mV or more
above it. The closest approach to the supply range is ss with low passives at -40 C, whose
release is 53 mV below 1.62 V. With the detector no point drew more than its operating current.

## Start-up through the detector

Looked at once with a 20 ps step, the inner nodes of the detector (hd, ok, nok), of the replica
loop (vbp, oa, bm) and of the boosters at ss_cold show one release and no chatter in the ramp,
zero-current and stuck-input cases: after release vbp rings twice, about 50 ns apart, and
settles, and each booster turns on and off once (one-copy scratch decks of the three startup
cases with the bias of commit 4234476 and the input start-up of commit 3dc0680, extracted core).
