Reset of the two-state SAR model
================================

Verilator starts every flop at 0 and an asynchronous reset acts only on an edge of rst_n, so with
rst_n low from time zero trim read 000000 until the first clock edge, or for the whole run with the
clock stopped. Fix: the model is built with --x-initial-edge, which gives it the time-zero edge, and
tests/test_sar_cosim.py checks the reset values with the clock stopped and running. ngspice's
vlnggen also took Verilator options as its own and exited 0 without building; the build now puts
"--" before them, clears the old image and checks that the new one exists.
