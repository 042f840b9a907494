Start-up tail at ff with high passives, cold
============================================

On the extracted core, with fast transistors, high resistors and capacitors and -40 C, rfout - rep
stays near -28 mV for about a microsecond after the main booster stops, then closes slowly, so
start-up takes 1.6 us from the bias's zero-current state and longer from a ramp. The main source
trips 60 to 110 mV below rfin's rest, and the fine source that should finish the rest does not
appear to act there, which leaves INV3 alone to move the 300 pF coupling. Not mended yet: the
miss stands in ``signoff/pending`` with its figures, and ``doc/crossings.md`` holds the run.
