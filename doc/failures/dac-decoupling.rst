Undecoupled DAC bias lines
==========================

Without decoupling, the sink's gate made the DAC output look like 111 fF on node z and multiplied
the reference noise to 16.7 pA/rtHz at 0.9 GHz (schematic, dac, tt). Fix: 1.8 pF of MIM on each
bias line, which leaves 43 fF and 10 pA/rtHz. At ff_hot with the output above |Vtp| the on
switches leave triode only partly, and 85 fF remains at code 63.
