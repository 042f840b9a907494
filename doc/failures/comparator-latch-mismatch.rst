Minimum-size latch in mismatch
==============================

With minimum-size latch devices the offset depended on the common mode, passed 20 mV in one of
six mismatch samples, and two samples missed the 1 mV resolution (schematic, cmp_trip, tt). Fix:
latch NMOS of 2/0.3 and PMOS of 4/0.3.
