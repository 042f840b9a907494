DAC sink copy at the wrong drain voltage
========================================

The copy that sets the 32-unit sink sat at a different drain voltage from the unit sources, and
code 32 came out several LSB from zero. Fix: an always-on switch in the copy path, like the
sources' own. About 1.5 LSB of output-conductance error remains from 0.55 to 1.0 V on the output.
