Second-order current of INV3 at the input
=========================================

The first two-tone sweep at tt (schematic, 0.999 and 1.001 GHz) gave an IIP3 of -24.5 dBm, with
21.3 dB of gain. IM3 followed its 3:1 slope only up to -45 dBm, and above that it rose and fell
again with level, which is why single levels near -30 dBm had suggested about -13 dBm. At
-45 dBm the 2 MHz beat at rfin was only 14 dB below the tones, and IM3 relative to the tones was
the same at rfin, x and y.

INV3 is driven from y, the largest swing in the core (about 35 mV a tone at -45 dBm), and its
current goes straight to the input, where no loop gain divides its distortion. With its PMOS
coupled through 15 fF, about its own gate capacitance, the PMOS added only half its gm, so the
square-law terms of the two devices did not cancel. The second-order current then mixes with
the tones again, in the core and in INV3 itself.

Fix: the PMOS gate is coupled through 75 fF, about four times its gate capacitance. INV3's gm
rises by an estimated fifth, so Rf goes from 470 to 390 Ohm to hold the input match. IM3 at y fell by
6 to 7.5 dB at every level up to -35 dBm. IM3 at the load is now 6.5 dB above IM3 at z, so INV5
and its 50 Ohm load set it, and the IIP3 rose only from -24.5 to -22.3 dBm, with the gain at
20.0 dB (doc/iip3_sweep.md). S21 spreads 3.2 dB below tt over the corners, so the gain at tt
cannot fall below about 15.3 dB, and the stretch row of -12 dBm would need an OIP3 near +3.3 dBm,
5.6 dB above the present -2.3 dBm.

Tried and dropped:

- INV5 wider by a third at its own density (0.48 mA more). OIP3 rose 1.8 dB, but the gain rose
  1.2 dB with it, so the IIP3 gained about 0.5 dB.
- INV4 at four fingers instead of five. The gain fell 1.8 dB, but NF at ff with res and cap high,
  85 C, 1.62 V reached 4.83 dB against the specification's 5.
