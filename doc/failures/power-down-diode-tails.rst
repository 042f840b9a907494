Power-down current held up by floating diodes
=============================================

The first power-down switches opened the bias generator (ng and wake held low, the start-up
pull-up without supply, vbp pulled to vdd) and the comparator's preamplifier bias. At tt the supply
current then fell from 8.9 mA to 9.7 uA at 1 us, 4.6 uA at 2 us and 3.0 uA at 3 us (pd rising at
50 ns), far above the 1 uA of ``idd_pd`` and still falling. These figures come from copies of
benches/wake.sp with a 3 us power-down and the device currents saved, run outside CI at tt on the
schematic blocks and the extracted core.

Cause: a diode whose sink has been turned off charges its own gate node toward the rail with its
subthreshold current, which then falls only as 1/t. ibias, the trim DAC's reference line with
1.8 pF of decoupling, was the largest, since the DAC's 63 unit sources and the 32-unit sink copy
it by about 60. vpg did the same for xm3, xm4 and xm8. With those two pulled to vdd the current
was 0.22 uA at 3 us, of which 35 nA came from the input start-up's sink: its limiter bias nb fell
through its diode as slowly, and xnl passed that current through xnh, which rfin near its
operating point leaves on.

Fix: PMOS pull-ups on vpg and ibias and an NMOS pull-down on nb, each of the least width, driven by
pd. The ``pd`` bench then reads 0.117 uA at tt once the current has settled, most of it the core
PMOS's own leakage with their gates at vdd (``signoff sim signoff/sloop_front.toml pd --corner tt``
on commit 21388c4).
