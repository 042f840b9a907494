Negative input resistance above the band
========================================

With the active feedback sized for 50 Ohm, S11 rose above 0 dB between 4 and 6 GHz and Rollett K
fell to -160 (schematic, all corners). Above the band INV3's feedback turns positive, as the
reference paper describes, and its phase makes the input resistance negative.

A series RC at x or at y did not help. Fix: a 100 Ohm, 0.3 pF snubber from rfin to ground. It
costs about 0.1 dB of NF at 0.9 GHz, where its conductance is small.
