Booster references at a full drain voltage
==========================================

The first current-comparator boosters took their references from single 2 and 5 um PMOS at vbp,
sized for J_p. vbp sets J_p at the core's drain voltage, about 1 V, while a reference whose
detector holds its drain low sees the whole supply. With channel-length modulation at L = 0.15 it
carried 1.5 to 2.5 times its nominal current, and the 2 um devices sat in another width bin
than the core's 5 um fingers. At tt the 2 mA source stood exactly at its trip and carried 5.9 uA at
rest, and at ff_hot the sink carried 12 uA and the source 1.1 uA (schematic, operating point of the
window bench).

Fix: every detector and reference is built of 5 um fingers. The source references are two PMOS in
series, which halves their current and keeps it nearly independent of the drain voltage. The sink
detector is long (L = 0.5), so that at rest it draws a tenth of its reference, and the mirror
devices that hold the outputs off are at L = 0.3, which cuts their leakage. The margins are now
printed by the window bench at every corner and over 20 mismatch samples.
