Bias lost at low supply
=======================

A 100 us supply ramp at tt, en low, drew 29.8 mA at vdd 1.29 V and more than 11 mA from 1.01 to
1.36 V (extracted core, scratch copy of the ramp bench before the fix). The constant-gm loop's
L = 1 PMOS (xm4) and the error amplifier's L = 1 diode load (xla) need 1.0 to 1.2 V of Vsg, so
below about 1.4 V vpg and oa sit near 0 V. The slew boost then sees a starved replica and pulls
vbp to about 0.1 V, every core PMOS is fully on, and the core inverters conduct straight through
with their inputs and outputs near 0.9 V. The state exists on the way up and on the way down. Its
upper edge was 1.42 V at ss_cold and 1.45 V at ss with low passives, and its peak current 20 to
40 mA over the corners.

Fix: a headroom detector in the bias block. A denser copy of the L = 1 PMOS diode loses its sink's
saturation before xm4 and xla do, and until a mirror of it outruns 0.75 of the reference current,
vbp is held at vdd and the slew boost is off. The core carries no current until the generator can
regulate. Release is at 1.48 to 1.57 V over the corners and crossings, about 50 mV of hysteresis
below that, and 53 mV below 1.62 V at the worst point (ss with low passives, -40 C). A resistor of
1 MOhm holds the detector's output low while the reference is dead, because a wake-gated pull-down
left it floating at low supply, where the boosters switched twice more. The ``ramp`` bench's
largest current is now the operating current at 1.98 V.
