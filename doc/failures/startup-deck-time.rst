Start-up deck past its time-out
===============================

The ``startup`` bench held three copies of the whole circuit in one deck (ramp from zero nodes,
the bias's zero-current state, rfin started at vdd) and ran 2.3 us at a 50 ps step limit. Every
copy takes the step of the busiest one and the Newton iterations of all three, so the deck cost
about 820 s of CPU a corner, 1.6 times as much as the three copies in decks of their own. On a host that lost part of
its CPU the run at tt passed signoff's 30-minute time-out, and CI failed with no change to the
design.

Fix: one copy a deck (``benches/startup_ramp.sp``, ``startup_held.sp``, ``startup_stuck.sp``), run
side by side by the ``command`` bench ``startup`` (``benches/startup.py``). The locked row takes the
worse of the ramp and zero-current cases, so both must come from one bench, and a plain deck
holding both would still be two copies long.

- The ramp and held cases keep 2.3 us. In the held case rfout - rep still creeps by a few tenths
  of a millivolt after 1.3 us, and the settling time is taken against the last value, so a 1.3 us
  run read 2.6 ns longer at tt and 7.2 ns longer at ss_cold from the same waveform.
- The stuck case is flat after 1 us at every corner and ends at 1.3 us (0.05 ns from the 2.3 us
  figure at tt, none at ss_cold).
- The step limit stays at 50 ps in every deck.

On the extracted core, on this shared machine, the decks took 120 to 250 s of CPU each, against
805 to 823 s for the deck of three copies, and ``settle_ns``, ``settle_stuck_ns`` and every switch
count agree with it within 0.05 ns and 0 switches at tt, ss_cold and ff_hot.
