Bias start-up stuck at ss_cold
==============================

A start-up device between the loop's two gate lines turned off before the loop conducted at
ss_cold, because Vsg of the PMOS plus Vgs of the NMOS is 1.88 V there, above the 1.62 V supply.
The current stayed at 3.7 nA for 2 us (schematic, bias bench). Fix: the start-up device is driven
by a detector of the loop's own current and turns off once the loop carries about a third of it.
