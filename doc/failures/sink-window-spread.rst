Sink booster window spread with supply and mismatch
===================================================

The sink booster trips when its detector xnh, gated by rfin, draws more than the reference xph
from vbp. Once xnh was made twice as wide for the stuck-input start-up, its trip sat too close to
rfin's rest at 1.98 V. At each corner's worst point the margin's mean over the 20 mismatch samples
stayed below the 52.5 mV that DR41 asks for, and at ff_hot the sigma was above 5 mV:

.. list-table::
   :header-rows: 1

   * - corner
     - worst point
     - nominal, mV
     - mean, mV
     - sigma, mV
   * - tt
     - 85 C, 1.98 V
     - 51.0
     - 52.7
     - 4.83
   * - ss_cold
     - 27 C, 1.98 V
     - 46.1
     - 47.9
     - 4.95
   * - ff_hot
     - 85 C, 1.98 V
     - 61.4
     - 63.4
     - 5.60

Two causes set these figures.

- The trip fell with the supply while the rest point moved by under 5 mV. The margin lost about
  39 mV from 1.62 to 1.98 V at ss_cold and 75 to 84 mV at ff_hot. vbp sets J_p at the core's drain
  voltage, which rises with vdd, so the core PMOS needs less gate drive at 1.98 V. The drain of
  xph sits a diode drop below vdd at the trip and does not gain that voltage, so the reference
  carried 19 to 44 % less current at 1.98 V than at 1.62 V.
- The limiter's bias (xpn of 2 um, xnn of 1 um) made the largest part of the sink's own mismatch.
  Its gate voltage sets the drop on xnl, which adds to the gate voltage of xnh at the trip.

We split the sigma at ss_cold, 27 C, 1.98 V by running copies of the window deck at the same 20
seeds with mismatch left on in some devices only. Copies of the two FET models whose mismatch
switch was fixed at 0 or 1 kept every sample's draws in place, and with every device switched on
the copy gives the bench's own mean and sigma exactly. Resistor and capacitor mismatch stayed on
in every run and adds under 0.2 mV. The reference's own part was 2.4 mV. The limiter's bias and
the offsets of the bias generator and the core, which the trip did not follow, were larger.

.. list-table::
   :header-rows: 1

   * - mismatch on in
     - sigma before, mV
     - sigma after, mV
   * - every device
     - 4.95
     - 3.59
   * - every device outside input_start
     - 3.26
     - 1.21
   * - xph
     - 2.36
     - 2.44
   * - xnh
     - 1.91
     - 2.07
   * - xpn, xnn, xnl
     - 3.60
     - 1.57
   * - xdh, xmh
     - 0.60
     - 0.98
   * - xdk, xno
     - 0.31
     - 0.28
   * - xpd
     -
     - 0.14

The after column is at the new worst point, ss_cold, -40 C, 1.98 V.

Fix:

- xph is twice as wide (w = 40), and an always-on PMOS xpd (w = 10, gate at vss) degenerates it.
  The resistance of xpd falls as vdd rises, so the reference now loses 6 to 28 % of its current
  from 1.62 to 1.98 V, and the margin loses 19 to 20 mV at ss_cold and 52 mV at ff_hot. The
  degenerated reference also follows the offsets of vbp about as the core does, which took the
  part from outside input_start from 3.26 to 1.21 mV.
- xpn and xnn are five times their widths in fingers of the first widths (2 and 1 um), so nb and
  the 480 uA limit stay where they were. The limiter's bias draws 60 uA instead of 12 uA, and
  the largest supply current of the ramp bench at tt rose from 9.19 to 9.25 mA.
- xnh is unchanged, so the load on rfin is the same.

Other references were tried first in copies of the window deck and dropped.

- At the same vbp a PMOS of L = 0.3 carried a tenth to a fiftieth of the current of one of
  L = 0.15 with the same W/L, and one of L = 0.6 under a fortieth. A longer reference at the same
  current would be very wide and deep in weak inversion.
- A PMOS cascode under xph with its gate at vss left xph too little drain voltage. At ss_cold,
  -40 C, 1.62 V the reference fell from 116 to 63 uA at the trip.
- A stack of two PMOS of L = 0.15, each twice as wide, carried about half the current and lost
  more of it with the supply than a single device (41 % against 34 % at ff_hot, 85 C).

The margin at each corner's worst point is now as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - worst point
     - nominal, mV
     - mean, mV
     - sigma, mV
   * - tt
     - 27 C, 1.98 V
     - 79.1
     - 79.9
     - 3.49
   * - ss_cold
     - -40 C, 1.98 V
     - 62.2
     - 62.9
     - 3.59
   * - ff_hot
     - 85 C, 1.98 V
     - 94.1
     - 95.0
     - 3.48

The least mean is 9.1 sigma above 30 mV. Over the 27 points of the three corners the trip is
81 to 166 mV above rest at 1.62 V (85 to 183 mV before) and 62 to 114 mV at 1.98 V (46 to 99 mV
before). The source and fine margins and the currents at rest are unchanged at the 27 points.
The source rows over 20 samples moved by under 0.1 mV in mean and 0.5 mV in sigma, because xpd
shifts the mismatch draws of every device after it in the netlist.

The stuck-input start-up at ss_cold, where the trip at -40 C and 1.62 V fell from 87 to 81 mV,
now settles in 903 ns (911 ns before). At the crossed corners the stuck case settles in 388 to
889 ns (393 to 888 ns before), the slowest at ff_high, 85 C, 1.98 V as before, and at ss_low and
1.62 V it is 18 to 29 ns faster. The ramp, held and supply-dip cases moved by under 2 ns at every
locked and crossed point. Each booster switches twice in every case except the supply dip at
ff_high, -40 C, 1.62 V, which switched four times before and after. A copy of the window deck with
ff_high's passives gave a sink margin of 34 mV at 85 C and 1.98 V before and 72 mV now.

Every figure is from the extracted core with the other blocks as schematics. The margins come from
``signoff sim signoff/sloop_front.toml window`` at the 27 points (``--samples 0``) and at each
corner's worst point (``--samples 20``), the start-up figures from the ``startup`` bench at the
locked corners and from ``signoff/crossings.toml``, and the supply current from the ``ramp``
bench at tt. The split of the sigma and the crossed window margins come from the scratch copies
of the window deck described above, which are not part of the project.

The sink's inner nodes (h, h1, hs, nb and its output gate k) were saved in a copy of the stuck
case's deck at ss_cold with a 20 ps step, from the run folder of the README's CI run. k turns on
once, to 0.84 V at 15 ns, and falls smoothly below 0.1 V by 447 ns, without ringing, while h rises
to its rest near 1.3 V and h1 stays within 75 mV of vdd after the first 20 ns. rfout - rep then
overshoots to +55 mV at 520 ns and -18 mV at 650 ns as the core's loop finishes, and stays within 2
mV from 923 ns, against 902.6 ns at the bench's 50 ps step.
