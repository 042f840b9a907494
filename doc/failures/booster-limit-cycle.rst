Limit cycle of the input start-up boosters
==========================================

The first boosters were relays. An NMOS detector on a 2 ns copy of y drove an inverter, which
switched a 2.4 mA source, a 0.36 mA source or a 1.2 mA sink onto rfin. Above 20 MHz the input
coupling is a short, so booster current moves rfin through the source and the matched input,
about 25 Ohm, and y by the core gain of about 15 on top. Turning the 2.4 mA source on lifted y by
far more than the whole window, so the relay switched it off again one filter delay later. As rfin
neared its operating point the large source ran at about 400 MHz for 60 ns (tt) to 180 ns
(ff_hot), then the small one did the same. y swung 0.5 to 1.1 V, rfout 0.5 V peak to peak, and the
supply current peaked at 22 mA (schematic, 20 ps step). The startup bench stepped at 2 ns and did
not show it, and every case settled only because the burst ended. No hysteresis can cover that
step in y.

Fix: current-comparator boosters with no relay in the loop (``ip/input_start.sp``). Each detector
draws against a PMOS reference, and only the difference current reaches a diode whose mirrors
drive the output, so the drive falls smoothly to zero at the trip and stays off past it.

- The main source (0.8 to 1.5 mA over the corners) and the sink (about 1 mA) sense rfin itself,
  not y. Their loop gain above 20 MHz is then G x 25 Ohm, 0.3 to 0.8 with G of 12 to 31 mS
  (window bench), and only the mirror poles are in the loop.
- A small source (0.16 to 0.9 mA) on the 10 ns copy of y finishes the last mV of rfin. The filter
  is its dominant pole.
- The startup benches step at 50 ps, and a project row counts each booster's on and off
  transitions in every case (``startup.switches``, ``startup.switches_dip``, at most 2).
