Model bench near its time-out
=============================

The ``model`` bench took 246 to 357 s of CPU a corner (ss_cold the slowest) against a time-out of
20 minutes, and ran past it in CI on a host that lost part of its CPU. Its ngspice runs at ss_cold:

- ``small_signal.sp``, 66 s: four circuits in one deck, and the operating point of all four
  solved three times (op and two AC analyses).
- ``transfer.sp``, 82 s: four copies of the whole circuit in one deck at a 25 ps step.
- ``trim.sp``, 80 s: 26.2 us at a 2 ns step limit, although each code is held settled for 400 ns.
- ``mismatch.sp``, 126 s for 20 runs: model loading and an operating point in every run, then
  1 us at a 2 ns step limit.

Fix: one run for each small-signal circuit and for each transfer level, and a 10 ns step limit on
the trim and mismatch holds. Gear integration and the check that each read value moved by less
than 50 uV over the 100 ns before it stay. The trim offsets agree with the 2 ns run within 0.02 uV,
and three mismatch samples (one with a transient operating point) within 0.01 uV. The bench now
takes 128 to 224 s of CPU, and every figure at tt, ss_cold and ff_hot is the same to the digits of
``doc/model.md``.
