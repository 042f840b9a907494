Window sweep slowed by the bias loop
====================================

The ``window`` bench swept rfin by a DC sweep of 131 points. ngspice failed Newton at every point
and fell back to gmin stepping, so one sweep took two minutes and the bench's 23 runs were the
largest part of CI's simulation time. Swapping the bias block for fixed sources removed every gmin
step, so the cause is the bias's high-gain replica loop, not the boosters or the core.

Fix: rfin is ramped at 1 mV/us in a transient with a 0.25 us step limit and resampled on the same
5 mV grid. At tt, ss_cold and ff_hot on the extracted core (the DC sweeps of the CI run of
8fa69e2 against copies of the same decks with the ramp) the margins agree with the DC sweep's
within 0.4 mV and the currents at rest within 0.1 %, and a run takes about 20 s.
