Multi-finger DAC devices at the corners
=======================================

The kit bins a device's corner model by its size, so multi-finger devices did not scale with
their single-finger references: a 4 um, four-finger PMOS stopped ff_hot with a negative saturation
voltage, a 5.6 um switch left bit 3 about 30 % low at ss_cold (INL 2.2 LSB), and a 32 um sink
missed its reference by 1.8 % (schematic, dac). Fix: single-finger devices and repeated unit cells,
each with its own mismatch draw.
