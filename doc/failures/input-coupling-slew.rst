Input coupling charged by INV3 alone
====================================

With the application's 300 pF coupling, rfin must rise about 0.8 V at power-up, and only INV3
drives it. At 48 uA that took 2 to 3 us, and the last tens of mV settle with the DC loop's own
time constant, 300 pF against about 0.4 kOhm (schematic, startup bench).

Tried first and dropped:

- An NMOS follower from x. x rises only about 0.1 V when rfin is low, because INV2 and Rf clamp
  it, so the follower never turned on.
- A detector on x. Same reason.
- A window detector on rfin itself, 20 to 30 mV wide. With short-channel loads its first stage
  had a gain near 7, its outputs sat mid-rail in operation, and at ff_hot both boosters ran.

Fix: a window on y. With rfin low, y is low, and with rfin high, y is high. NMOS detectors at
three times and one third of J_n switch a 1.2 mA source or sink on rfin. They draw no current in
operation. INV3's PMOS is coupled through only 15 fF, about its own gate capacitance, so INV3
carries more current for the same feedback gm than a fully coupled inverter would.

With the boosters the start-up still took 1.07 us at ss_cold. The output coupling was the slow
part: as z rose it lifted INV5's PMOS gate through its coupling, and the 53 ns gate networks of the
plan kept that current low for the whole charge. The gate networks now turn over at 10 MHz, and
the start-up takes 754 ns at ss_cold (schematic, startup bench).
