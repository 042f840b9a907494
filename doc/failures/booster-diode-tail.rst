Booster outputs held half on by their diodes
============================================

With only a diode on each output gate, a booster that had switched off kept its gate a few hundred
mV inside the on rail for microseconds, because the diode's own current died away
exponentially. The output devices stayed in weak inversion long after start-up, and the drive never
came back below the mid-level that the switching count uses (schematic, startup bench at tt and
ss_cold).

Fix: a 50 kOhm res_high_po from each output gate to its off rail. It takes the first few uA of the
mirror, which narrows the drive's range by a few per cent, and pulls the gate to the rail within
about 20 ns once the detector lets go.
