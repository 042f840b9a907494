Slow comparator at 0.6 V input, ss_cold
=======================================

With a standard-threshold input pair the comparator took 53 ns to resolve 1 mV at 0.6 V input at
ss_cold; wider devices did not help, because the pair sat deep in subthreshold. Fix: an
nfet_01v8_lvt input pair, which resolves in 4.5 ns there (schematic, cmp_trip).
