Supply sensitivity of the bias loop
===================================

The constant-gm loop first used L = 0.15 devices. The drains of its current mirror follow vdd, and
DIBL and channel-length modulation moved its current by 63 % between 1.62 and 1.98 V at tt and by
98 % at ss_cold (schematic, bias bench). Fix: the loop uses L = 1 devices, which move 6 %.
