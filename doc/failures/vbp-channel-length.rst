Core PMOS currents spread 4x over the corners
=============================================

vbp came from a diode-connected PMOS at its own Vsg, while every core PMOS has its drain at
Vgs_n, a Vsd between 0.77 and 1.27 V. At L = 0.15 channel-length modulation then made a 100 um
core PMOS carry 336, 706 and 1389 uA at ss_cold, tt and ff_hot (schematic, bias bench), where the
loop current spread only 0.68 to 1.41. The supply current doubled at ff_hot, and at ss_cold INV2's
current fell far enough that Rf times it no longer cleared Vgs_n.

Fix: vbp is set by a replica inverter whose drain sits at Vgs_n, as the core's do.
