Finger wiring of the wide inverters loads x and y
==================================================

The first drawn core used Magic's device generator with metal 1 over the full height of every
source and drain stripe, and source and drain bars 2 um tall on metal 2. The extracted INV1 PMOS
alone (90 fingers of 5 um) then had 91 fF from drain to source, and x and y each carried about
180 fF to the rails against the 25 and 20 fF that the schematic estimated. On the extracted core
the active-loop margin at tt fell from 54.4 to 47.8 degrees and the edge from 2.26 to 1.82 GHz
(``signoff sim`` of stab and sp at tt).

Fix: the stripes stay in local interconnect, metal 1 and its contacts sit only under 1 um bars,
so drain to source of that PMOS fell to 37 fF (``signoff extract`` of the device alone), and x and
y to about 100 fF each.
