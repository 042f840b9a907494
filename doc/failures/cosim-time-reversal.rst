Co-simulation time reversal
===========================

In one of 63 chain runs (ff_hot, a mismatch sample) ngspice rejected an analog timestep after the
Icarus shim had advanced the logic, and the shim reported a time reversal. Any ngspice error voids
a run. The Icarus shim keeps its own time and cannot go back.

Fix: the SAR runs in Verilator through ngspice's vlnggen. That model is two-state and only runs
after an input change, so it keeps no time of its own.
