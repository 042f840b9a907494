# Power-down

A radio powers the front end down between packets with `pd`. The pin enters `sloop_front`
through a kit buffer (`pdi`) and reaches the bias generator, the input start-up network and the
comparator. The SAR takes the same pin through its own synchroniser, which parks an unfinished
search with `cmp_clk` low and keeps a finished code with `done` (DR36).

With pd high the bias generator is held in its zero-current state and vbp at vdd, which turns off
every PMOS of the core, the replica and the input boosters. The comparator's preamplifier is biased
from vdd through its own resistor and has its own switch. Falling pd releases the generator, which
then starts through its start-up device exactly as from the zero-current state at power-up.

## Switches

The devices with pd high, all of them off while pd is low:

| block | device | with pd high | size |
|---|---|---|---|
| bias | xqp, xqn | local inverter, `run` low | least width |
| bias | xqs | opens the supply of the start-up pull-up xpu | least width, in series with the l = 8 pull-up |
| bias | xqw | holds wake at vss, so xms cannot inject into ng | least width |
| bias | xqg | holds ng at vss | least width, outruns the 20 uA of xm3 while vpg rises |
| bias | xqv | pulls vbp to vdd | as xpv, the headroom detector's pull-up on vbp |
| bias | xqa | pulls vpg to vdd | least width, l = 0.5 so that its leakage at ff_hot does not slow the zero-current start |
| bias | xqi | pulls ibias to vdd | least width |
| input_start | xqb | holds the sink's limiter bias nb at vss | least width |
| input_start | xqi | holds rfin at vss | 1 um, outruns the PMOS leakage into rfin at ff_hot with 1 fF on rfin |
| comparator | xm34 | opens the supply of the bias resistor xr5 | w = 4, about 0.6 kOhm, 3 mV beside xr5 at 4.9 uA |
| comparator | xm35 | holds pbias at vss | least width |

Holding ng alone would fight the start-up device xms (about 0.5 mA), and pulling wake low with an
unswitched pull-up would draw 1.4 uA (DR35). Pull-ups on vpg and ibias and the pull-down on nb
were added when the current stayed near 3 uA at 3 us, held up by diodes that charge their own
gates once their sinks are off (`doc/failures/power-down-diode-tails.rst`). The headroom detector
also holds vbp at vdd once ok falls, so wake is the zero-current start-up case whichever pull-up
acts first.

## Rows

The figures come from `signoff sim signoff/sloop_front.toml BENCH --corner CORNER -j 1
--samples 0` on commit 4840664, and `offset_held` from `signoff sim signoff/sloop_front.toml chain
--corner tt -j 2` (nominal and the 20 mismatch samples) and `--corner ss_cold` and `ff_hot` on
commit 21388c4, which differs only in the channel length of xqa. Every bench holds Magic's
extraction of the drawn core with the other blocks as schematics. The planted fault
`cmp_preamp_unswitched`, applied to a copy on commit 4840664, reads 7.87 uA at tt in `pd`
(`signoff sim ... pd --corner tt` in the copy); `signoff run --only faults` was not run.

The rfin clamp xqi came after `wake` missed at ss_cold with rfin left floating
(`doc/failures/wake-long-power-down.rst`). The figures of `idd_pd`, `wake`, `pd_during_cal` and
`offset_held` at tt are from the circuit with the clamp (`signoff sim signoff/sloop_front.toml
wake pd --corner tt,ss_cold,ff_hot -j 3 --samples 0` and `signoff sim signoff/sloop_front.toml
pd_cal chain --corner tt -j 5` on the commit that adds it); `offset_held` at ss_cold and ff_hot
and `pd_during_cal` at ss_cold and ff_hot are from commit 21388c4, before it.

| row | bench | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `idd_pd`, supply current with pd high | pd | at most 1 uA at tt | 0.058 uA | 0.040 uA | 25.4 uA |
| `wake`, pd falling to rfout - rep within 2 mV, after a long power-down, code 111111 | wake | at most 1000 ns | 607 ns | 883 ns | 502 ns |
| `offset_held`, nominal | chain | | 0.83 mV | 0.19 mV | 0.93 mV |
| `offset_held`, 20 mismatch samples | chain | at most 20 mV | 0.024 to 1.84 mV | | |
| `pd_during_cal`, offset after the restarted search | pd_cal | at most 20 mV | 0.54 mV | 0.62 mV | 0.73 mV |
| `pd_during_cal_done`, done low at the end | pd_cal | 0 | 0 | 0 | 0 |
| `pd_during_cal_rail`, code 000000 or 111111 | pd_cal | 0 | 0 | 0 | 0 |
| `pd_during_enable`, offset after the calibration, en rising while pd is high | pd_en | at most 20 mV | 0.54 mV | 0.62 mV | 0.73 mV |
| `pd_during_enable_done`, `pd_during_enable_rail` | pd_en | 0 | 0, 0 | 0, 0 | 0, 0 |
| `pd_during_enable_parked`, strobes while pd is high | pd_en | 0 | 0 | 0 | 0 |

`idd_pd_corners` prints the power-down current at every corner without a limit. At ff_hot it is
the off-state leakage of the core's PMOS with their gates at vdd, mostly in INV1 and INV2 (950 um
of l = 0.15 PMOS). Before the rfin clamp it was 37.2 uA, with INV1's NMOS held on by rfin.

### Benches

- `pd` (benches/pd.sp) starts at the operating point with code 100000, raises pd at 50 ns and
  keeps it high for 10 us with a 2 ns step limit. The current is the mean over the last 0.5 us,
  and benches/post.py fails the run unless the 0.5 us before agree within 10 % plus 1 nA and the
  circuit was at its operating point before pd rose (rep above 0.3 V, rfout - rep within 20 mV).
  The slowest tail is the displacement current through the core's gate couplings as rfout and z
  fall, fed from vdd through vbp. It is within 10 % at 2 us at tt, but not at ss_cold, hence the
  10 us.
- `wake` (benches/wake.sp) starts at the operating point with pd high, which is the state after a
  long power-down, lets pd fall at 50 ns and reads the settling of rfout - rep from that edge over
  the next 1.5 us at a 50 ps step limit, as the start-up decks do. The code is held at 111111 on
  the pins. The post fails the run unless pd was high at its start.
- `chain` (benches/chain.sp) raises pd for 0.5 us after its tone, on the IP and on the SAR, and
  reads the offset with the held code from 1.0 to 1.2 us after pd falls. The tone is stopped by a
  second sine after 45 whole periods. The post fails the run if the code or done moves or the
  comparator is strobed after done. The rows of the calibration are read before pd, as before.
- `pd_cal` (benches/pd_cal.sp) is the chain's power-up and calibration with pd raised at 3.2 us,
  between the search's second and third strobes at every corner, for 0.5 us. The SAR restarts
  from 100000: two strobes before pd and six after, done 39 clock edges after pd falls, code 31 at
  every corner (as in `chain`).
- `pd_en` (benches/pd_en.sp) holds pd high from power-up through en rising and lets it fall at
  3.0 us. The SAR is parked and never strobes before pd falls, then waits and searches: six
  strobes, done 39 edges after pd falls, code 31 at every corner. Its figures come from
  `signoff sim signoff/sloop_front.toml pd_en --corner tt,ss_cold,ff_hot -j 6` on the commit
  that adds it, about 40 s a run.

### Deck times

CPU seconds of one run (`user` time of `signoff sim ... -j 1`, signoff included), on a machine
shared with other simulations:

| deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| pd | 13 | 16 | 13 |
| wake | 58 | 59 | 60 |
| pd_cal | 44 | 36 | 39 |
| chain, extended by 1.75 us | 40 | 38 | 40 |

The chain deck took 38 s at tt before its extension, in the same way (commit 6dcb5c3). In CI the
new benches and the fault add about 450 s of CPU in runs of at most about 70 s, and the chain's
23 runs a few seconds each.

## Wake

The couplings keep the nodes' charge while the core is off, so the state at the falling edge
depends on how long pd was high. x and y fall to 0 V at once, rfout and rep fall toward 0.3 V,
and xqi pulls rfin down its 300 pF coupling over a few microseconds. The row starts from the
operating point with pd high, the state after a long power-down, with rfin at vss.

| power-down before the edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 us | 549 ns | 736 ns | 448 ns |
| 1 us | 570 ns | 819 ns | 488 ns |
| 3 us | 580 ns | 845 ns | 493 ns |
| long (operating point with pd high), code 100000 | 598 ns | 877 ns | 492 ns |
| long, code 111111, the row | 607 ns | 883 ns | 502 ns |

The code matters a little: the DAC's current into z restarts with the bias, and at code 100000
its net current is zero, so code 111111 wakes slowest (883 ns at ss_cold, 868.7 ns at 000000),
and the row holds 111111. The shorter power-downs, at code 100000, are copies of the wake deck
with pd raised from the normal operating point
(with the nodesets of `benches/pd.sp`), run outside CI with a 50 ps step limit. Their operating
point at ss_cold came from ngspice's transient fallback; rfout - rep read -0.28 mV before pd rose.

The bias is not the slow part. At ss_cold, 20 ps step limit, wake rises and ng follows within
30 ns, ok rises at about 200 ns after pd falls and vbp comes down with one undershoot to 0.5 V and
two smaller swings over the next 100 ns. x and y dip to -0.3 V as vbp falls, and the source
booster and then the fine source bring rfin up from vss, each turning on and off once (two
transitions, the sink none). rfout - rep is within 2 mV 877 ns after the edge, against 876.8 ns
at the bench's 50 ps. This run was a copy of the wake deck with more nodes saved, outside CI, and
was looked at as a plot of ng, wake, ok, vbp, rfin, x, y, the boosters' gates and rfout - rep.

Without the clamp rfin drifted on its coupling with the leakage, to 1.07 V at ss_cold and 1.71 V at
tt, and the sink booster and INV3 then took about 600 ns to return it: `wake` read 684, 1075 and
555 ns (commit 1f439bd). Those inner nodes were looked at in the same way at tt and ss_cold for the
1 us and the long power-down, and neither rang nor chattered.

## Normal mode

With pd low every new device is off. The figures below were checked against the circuit before
the switches (commit 6dcb5c3, the same commands). The `bias` figures come from commit 4840664: with xqa at
l = 0.15 `bias_start` read 160.8 ns at ff_hot, the leakage into vpg holding the generator off a
little longer. The `cmp_trip` figures come from commit 1f439bd, and the chain and start-up figures
from commit 21388c4.

| figure | corner | before | after |
|---|---|---|---|
| `idd` (chain) | tt | 8.9438 mA | 8.9436 mA |
| `centred` (chain) | tt | 0.53625 mV | 0.53626 mV |
| `chain_gain` | tt | 19.630 dB | 19.627 dB |
| `bias_start` | tt, ss_cold, ff_hot | 254.3, 404.8, 151.7 ns | 254.4, 404.8, 151.9 ns |
| comparator idle current (cmp_trip) | tt | 43.23 uA | 43.09 uA |
| `cmp_resolve` | tt, ss_cold, ff_hot | 0.58, 0.82, 0.44 ns | 0.58, 0.80, 0.44 ns |
| `startup` (worse of ramp and held) | ss_cold | 823.5 ns | 828.3 ns |
| `settle_stuck` | ss_cold | 902.6 ns | 933.7 ns |
| `settle_dip` | ss_cold | 480.3 ns | 484.9 ns |

The start-up decks were run as `benches/startup.py` writes them, one after another, with the
netlists of the runs above. At tt after the change they give 547.5 ns (`startup`), 489.0 ns
(`settle_stuck`) and 439.8 ns (`settle_dip`), with two booster transitions in every case. The
start-up bench was not run at ff_hot.

`settle_stuck` at ss_cold moved by 31 ns. Without the series switch xqs it reads 904.9 ns, and
with xpu gated by pd instead of xqs 924.0 ns. Adding 1 fF to wake in the circuit before the
switches moves it from 902.6 to 926.9 ns, and 1 fF on ng leaves it at 902.7 ns: the stuck case's
slow last millivolts turn a few nanoseconds in the start of the generator into tens of
nanoseconds of settling. The switch was kept.

The offset rows over the 20 mismatch samples moved (`offset` 0.058 to 1.72 mV against 0.071 to
1.24 mV, `offset_pre` up to 12.9 mV against 11.3 mV). The new devices change the order in which
ngspice draws the mismatch of the blocks that follow them in the netlist. The circuit before the
switches, with the same number of unconnected devices added at the same places, gives the new
figures of samples 1 and 17 within 0.2 uV (`offset` 1.3376 and 1.7192 mV, `offset_pre` 10.584
and 1.799 mV), and without them the old ones (0.1660 and 1.2356 mV, 10.267 and 9.927 mV).

## Not run

- The benches sp, noise, stab, nodes, window, ramp, the model and `signoff/crossings.toml` were
  not run after the change. They tie pd low, and the new devices add only their junctions and
  off-state leakage to vbp, ng, wake, vpg, ibias, nb and pbias.
- `wake` runs at the corners' nominal points only, without mismatch.
- The low-gain pin lg is not wired, and power-down with lg high was not run.
