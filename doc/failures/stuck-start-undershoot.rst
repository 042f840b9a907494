Stuck-input start-up leaned on a bias undershoot
================================================

With the headroom detector in the bias, the start-up case with rfin at vdd settled in 1247 ns at
ss_cold against 1000 (746 ns before; extracted core, a one-copy scratch deck of that case at a
0.2 ns step). Without the detector, vbp fell to 0.35 V for about 150 ns while the replica loop
started, 0.23 V below its final level. The overdriven INV2 held y high, and INV3 pulled rfin down
in a few hundred ns. The detector keeps vbp near its final level until the reference is up, so y
sits at Rf x I(INV2), just above INV3's trip at ss_cold, and once the sink turns off INV3 slews
rfin's last 0.2 V through the 300 pF coupling with some 60 uA. Dropping the detector's pull-up
alone brought back 749 ns, so the undershoot, not the boost switch, carried the case.

Fix: the sink's detector xnh is twice as wide, which lowers its trip to 85 to 183 mV above rest
at 1.62 V. The case settles in 911 ns at ss_cold in the same deck. A stack of two PMOS as the
sink's reference, as in the source, moved the trip much closer to rest at 1.98 V (3.6 mV) and was
dropped, and a detector three times as wide settled in 803 ns but left 2.7 mV of margin at
ss_cold, 85 C, 1.98 V.
