Start-up tail at ff with high passives, cold
============================================

On the extracted core, with fast transistors, high resistors and capacitors and -40 C, rfout - rep
stayed near -28 mV for about a microsecond after the main booster stopped, then closed slowly, so
start-up took 1.6 us from the bias's zero-current state and longer from a ramp. The fine source
delivered about 1 uA there. Its reference, set from vbp, is smallest at this crossing and the
PMOS threshold largest, so the 50 kOhm resistor on the output gate, which speeds the booster's
release, took the whole of the fine mirror's current and the output device never turned on. INV3
alone then moved the 300 pF coupling.

Fix: the fine mirror is x8 instead of x4, and both source gate resistors are 150 kOhm. The fine
source now gives 325 uA at that crossing, start-up takes 907 ns there, and every crossed point and
locked corner settles within 1 us with two switchings of each booster (``doc/crossings.md``).
