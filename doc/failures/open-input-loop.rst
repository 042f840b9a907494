Phase margin of the active loop with rfin open
==============================================

The first cuts had 10 to 45 degrees of margin with rfin open. The open-input loop is an
integrator on the input capacitance times the core gain times INV3's gm. Its crossover sits near
1/(2 pi 50 Ohm C_in) once the input is matched, whatever the core gain, so only C_in and the
phase of the core at that frequency set the margin.

Fix: 1.57 pF of MIM on rfin, which brings the crossover to about 1.3 GHz, and no capacitor across
Rf, which had cost another 10 degrees. S11 at 1 GHz stays near -15 dB.
