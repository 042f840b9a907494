Comparator trip point depending on the last decision
====================================================

A NAND latch loaded the StrongARM's outputs directly, with loads that depended on its state, and
moved the trip point by up to 12.7 mV at ff_hot (schematic, cmp_trip). Fix: inverters between the
StrongARM and a NOR latch.
