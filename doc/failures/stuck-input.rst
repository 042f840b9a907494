Second DC state with rfin at vdd
================================

The first cut of the gain stage had Rf of 300 Ohm and 1 mA in INV2. Started with rfin at vdd
(schematic, tt, ss_cold and ff_hot), it stayed there: INV1 held x near 0 V, INV2's PMOS is a
current source because its gate is AC-coupled, so y sat at x plus Rf times that current, about
0.2 V, INV3's NMOS was off and its PMOS held rfin up.

A clamp on rfin that a detector on x switched did not cure it. With any continuous detector the
loop found a partial state near the detector's trip, stable because the clamp only pulls x up.

Fix: Rf times INV2's current must exceed Vgs_n at every corner, so that with x low y is high and
INV3 discharges rfin. Rf is 470 Ohm and INV2 carries 3 mA. The startup bench keeps a case with
rfin at vdd and a case through a supply dip.
