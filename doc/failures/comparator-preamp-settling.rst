Comparator preamplifier too slow to settle
==========================================

The first preamplifier (an lvt pair of 140/2.5 on 150 kOhm loads, behind the 10 kOhm input filters)
never resolved the 1 mV step of cmp_trip, and q stayed low at every corner. The pair's gate
capacitance, about 1.4 pF with its Miller part, put the input pole near 8 MHz behind 10 kOhm, and
with the loads the whole preamplifier had 4.5 MHz of bandwidth. Seventy-five ns after the 21 mV step
the gates were still 0.9 mV on the wrong side of the trip. Fix: 2.2 kOhm input filters, which keep
their corner near 30 MHz with the larger gate capacitance, and 50 kOhm loads at 19 uA a side. The
gates now settle within 0.04 mV of their final value before the strobe, and 1 mV resolves in 0.44 to
0.82 ns (schematic, cmp_trip).
