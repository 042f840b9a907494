Operating points at ss_cold after the power-down switches
=========================================================

With the power-down switches in the bias, the CI run of commit e5e88ae failed twice at ss_cold,
-40 C, 1.62 V. The ``core`` bench gave 11.33 dB of S21 against 12, because Newton no longer
converged from its nodesets, and the transient fallback left the core stuck as in
``core-bench-operating-point.rst``. The model bench stopped on its injection deck, which fails
any run that needs the fallback. The new devices are off with pd low, and removing any one of
them did not bring the convergence back, while removing all of them did.

Cause: the bias's operating point sits near the stuck state, and the few extra nodes of the
switches changed Newton's path enough that it ran out of its default 100 iterations. Nodesets at
the earlier operating point's values for every node of the bias and the core did not help the
``core`` bench.

Fix:

* ``benches/core.sp`` allows Newton 1000 iterations (``.option itl1=1000``). It converges at
  every corner with the figures of before: 20.34 dB at tt, 21.30 dB at ss_cold and 17.88 dB at
  ff_hot (``signoff run signoff/sloop_core.toml``).
* The model bench finds the front's operating point once (``model/decks/operating_point.sp``,
  the fallback allowed there), refuses it unless x and y lie within 0.1 V of each other, and
  sets every inner node of the front to it in each of its decks. Every deck then converges by
  Newton at the three corners, and the figures are those of before (IIP3 -25.27 dBm at ss_cold
  and -19.06 dBm at ff_hot, ``signoff sim signoff/sloop_front.toml model --corner
  tt,ss_cold,ff_hot``).

Bias nodesets alone, a 1 TOhm shunt on every node and more Newton iterations were each tried in
the model's decks first. Each fixed one deck and left another on the fallback.
