Bias replica loop built from two matched diodes
===============================================

The first replica loop compared a replica PMOS's NMOS diode with a second diode fed by the
reference current. The mismatch of two 0.75 um^2 diodes went straight into vbp, and a dummy core
PMOS varied by 11 % (sigma, 24 samples at tt, plain ngspice). Fix: an L = 1 mirror sets the replica
current, and the diode only holds its drain at Vgs_n, through a 3.9 kOhm resistor that carries no
current at balance (4.7 % sigma).
