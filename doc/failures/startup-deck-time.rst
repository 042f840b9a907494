Start-up deck past its time-out
===============================

The ``startup`` bench held three copies of the whole circuit in one deck (ramp from zero nodes,
the bias's zero-current state, rfin started at vdd) and ran 2.3 us at a 50 ps step limit. Every
copy takes the step of the busiest one and the Newton iterations of all three, so the deck cost
about 820 s of CPU a corner, 1.6 times as much as the three copies in decks of their own. On a
host that lost part of its CPU the run at tt passed signoff's 30-minute time-out, and CI failed
with no change to the design. The ``startup_dip`` bench simulated the ramp case's first 2.5 us
once more before its supply dip.

Fix: one copy a deck (``benches/startup_ramp.sp``, ``startup_held.sp``, ``startup_stuck.sp``), run
side by side by the ``command`` bench ``startup`` (``benches/startup.py``). The locked row takes the
worse of the ramp and zero-current cases, so both must come from one bench, and a plain deck
holding both would still be two copies long.

- The ramp deck is the former supply-dip deck. The ramp case is read up to 2.3 us, where its own
  run used to end, and the dip case from 2.5 us to the end at 5 us. The rows ``settle_dip`` and
  ``booster_switches_dip`` take ``startup.settle_dip_ns`` and ``startup.switches_dip``.
- The held case keeps 2.3 us. rfout - rep still creeps by a few tenths of a millivolt after
  1.3 us while the bias finishes starting, and the settling time is taken against the last value,
  so a 1.3 us run read 2.6 ns longer at tt and 7.2 ns longer at ss_cold from the same waveform.
- The stuck case is flat after 1 us at every corner and ends at 1.3 us (0.05 ns from the 2.3 us
  figure at tt, none at ss_cold).
- The step limit stays at 50 ps in every deck.

At tt on the extracted core the ramp deck took 421 s of CPU, the held deck 207 s and the stuck
deck 133 s, three processes sharing two cores of a busy machine, against 823 s for the deck of
three copies and 368 s for the dip deck. ``settle_ns``, ``settle_stuck_ns``, ``settle_dip_ns`` and
every switch count agree with the old benches within 0.05 ns and 0 switches.
