Window margins read between grid points
=======================================

The ``window`` bench resampled its rfin ramp on a 5 mV grid before the margins were read. The
fine source's trip is read on yg, which moves 7 to 11 mV for every mV of rfin near rest, so one
grid step was 35 to 55 mV of its gate, and its output current fell by several decades within
it. Each margin was then interpolated across a single step. Against the same deck written
at every point of a 0.1 us step (0.1 mV of rfin), the 5 mV grid misread the fine source's margin
by up to 23.7 mV, the main source's by up to 1.3 mV and the sink's by up to 0.8 mV (27 points of
tt, ss_cold and ff_hot, extracted core). The mismatch sigma of the fine margin included that
error too: 12.3 mV at ss_cold, -40 C, 1.62 V on the grid, 8.1 mV without it.

Fix: the bench writes the transient's own points, with no resampling. The ramp runs at 1 mV/us
over 0.70 to 0.85 V, which holds every rest point and fine trip, and at 4 mV/us outside it, with
a 0.25 us step. At the same 27 points every margin reads within 0.28 mV of the 0.1 us reading,
the currents at rest agree within 0.01 %, and a run takes about half the CPU time of the old
ramp.
