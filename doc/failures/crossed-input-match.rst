Input match with fast transistors and high passives
===================================================

At ff with res and cap high, 85 C and 1.62 V, S11 reached -7.92 dB at 1 GHz against the
specification's -8 dB (schematic, sp bench). The input resistance at low frequency was 62 Ohm,
and at 1 GHz the input was 41 - 39j Ohm. The bias is constant-gm, so INV3's gm follows 1/R of the
bias resistor, and the input resistance 1/(gm3 A_core) follows the resistor corner, while Rf
keeps A_core. High resistors and hot transistors also slow the core, so the active feedback no
longer offsets the input capacitance at 1 GHz. Slow transistors with low passives sit at the
other end, near 35 Ohm and -15 dB.

Fix: INV3's larger PMOS coupling (see the note on INV3's second-order current) raises gm3 A_core
slightly, and the MIM on rfin goes from 1.8 to 1.5 pF, since the lower Rf speeds up the core and
gives the open-input loop back the phase that the smaller capacitor costs. S11 at that point is
now -8.9 dB. The worst loop margin over the locked corners is 49.5 degrees (ss_cold, -40 C,
1.98 V) against 49.1 before, and 47.0 degrees at ss with res and cap low, 85 C, 1.98 V (47.2
before).

signoff/crossings.toml keeps S11 at both crossed corners, at both temperature and supply ends.
