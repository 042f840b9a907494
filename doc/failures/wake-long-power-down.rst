Wake after a long power-down at ss_cold
=======================================

With pd high the core carries no current, and its nodes drift on their couplings. After 1 us of
power-down rfin is still at its operating level (0.815 V at ss_cold), and ``wake`` reads 463 ns
at tt, 976 ns at ss_cold and 457 ns at ff_hot. After 10 us it reads 989 ns at ss_cold (a 2 ns step
limit against 971 ns for 1 us at the same step). From the operating point with pd high, which is
the state after a long power-down, rfin stands at 1.07 V at ss_cold and 1.71 V at tt, held there by
the leakage into its 300 pF coupling, and ``wake`` reads 684 ns at tt, 1075 ns at ss_cold and
555 ns at ff_hot. The row misses at ss_cold.

Cause: x and y fall to 0 V during power-down, while rfin stays up on its coupling. From the long
power-down rfin starts 0.26 V above rest at ss_cold. When vbp comes down, 209 ns after pd falls, the
sink booster turns on and with INV3 returns rfin to rest over about 600 ns, the slow case of
``settle_stuck`` (933.7 ns), and rfout - rep follows. The fine source booster, which sees y low,
is on for about 150 ns meanwhile. The bias restart is not the slow part (20 ps step limit, tt and
ss_cold, each booster on and off once).

Fix: a 1 um NMOS (xqi in ip/input_start.sp) holds rfin at vss while pd is high, so the core
wakes from rfin low on the source booster's side, as in the start-up row's zero-current case.
``wake`` then reads 598 ns at tt, 877 ns at ss_cold and 492 ns at ff_hot, and 736 to 845 ns at
ss_cold after power-downs of 0.3 to 3 us. The clamp adds about 1 fF to rfin. Figures from ``signoff sim signoff/sloop_front.toml wake`` and copies of its deck
run outside CI, schematic blocks and extracted core.
