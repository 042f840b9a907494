Comparator kickback through unequal sources
===========================================

The larger input pair kicked back 11 mV onto rep and moved the trip point by up to -3.9 mV,
because rfout (about 30 Ohm) and rep (400 Ohm with 2 pF) have different source impedances. Fix:
10 kOhm and 0.5 pF on each gate, so that the kickback lands on two equal capacitors. The trip moves
by less than 0.1 mV (schematic, cmp_trip).
