.subckt input_start in yf yg vbp pd vdd vss

* INPUT START-UP
* Rfin low after power-up leaves y low, rfin high leaves it high. Three boosters drive rfin back
* toward its operating point. Each is a current comparator whose difference current feeds a diode:
* an NMOS detector draws against a PMOS reference from vbp, and two mirrors scale what the diode
* takes to the output. The drive falls smoothly to zero at the trip and stays off past it, so the
* loop has no relay in it. Trips are set against J_n, so the window tracks the operating point.
* The source and the sink sense rfin itself. Their current moves rfin through the source and the
* matched input, about 25 Ohm above 20 MHz, so their loop gain there is G x 25 Ohm, under one (G is
* 12 to 31 mS over the corners), and they cannot ring. Sensing y would multiply that by the core gain.
* Detectors and references are built of 5 um fingers, the width of the core's, because the kit bins
* by width. The source references are two PMOS in series, which halves J_p and keeps the ratio at a full drain voltage.
* A diode alone leaves its mirror half on for microseconds as its current dies away, so each output
* gate has a resistor to its off rail, which takes the first few uA of the mirror. The two sources'
* gate resistors are 150 kOhm: at ff, -40 C with high passives the references give so little that 50 kOhm
* took all of the fine mirror's current and left rfin to INV3 for a microsecond.
* yf is not used.

* RFIN LOW: SOURCE, 0.9 TO 1.5 MA
xpa1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3      $ stacked pair, about 72 uA at tt
xpa2 a vbp a1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3
xna a in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2        $ trips 55 to 131 mV below rfin at rest, about 4 mV sigma
xda a a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2         $ as wide as xna; with x2 and x10 after it, it sets G
xma b a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3          $ x2; L = 0.3 cuts its leakage at rest, which the output multiplies by 10
xpb b b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpo in b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=106 ps=106      $ x10
xrb b vdd vss sky130_fd_pr__res_high_po w=0.35 l=144                                          $ 150 kOhm holds b at vdd when off, below 3 uA in xma

* Y A LITTLE LOW: SOURCE, 0.7 TO 1.7 MA
* It finishes the last few mV of rfin below the source's trip, which INV3 alone would slew for a few
* hundred ns. It senses y, so the 10 ns filter on yg must be its dominant pole.
xpf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ stacked pair, about 15 uA at tt
xpf2 f vbp f1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf f yg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ trips near J_n / 2
xdf f f vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmf g f vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3          $ x8, so the fine source still acts at ff, -40 C with high passives
xpg g g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpgo in g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.6 ps=84.6    $ x16
xrg g vdd vss sky130_fd_pr__res_high_po w=0.35 l=144                                          $ 150 kOhm

* RFIN HIGH: SINK, ABOUT 1 MA
* INV3 pulls rfin down once y is high, so the sink is soft and trips above the window. Below its
* trip only INV3 moves rfin, and at ss_cold y sits just above INV3's trip there (Rf x I(INV2) is
* near Vgs_n), so the last 0.2 V to rest is slow. xnh is twice its first width for that case.
* vbp sets J_p at the core's drain voltage, which rises with vdd, but xph's drain sits a diode
* drop below vdd at the trip. A plain reference there lost 19 to 44 % of its current from 1.62 to
* 1.98 V. xpd degenerates xph, and its resistance falls as vdd rises, so the loss is 6 to 28 %.
* The trip is 81 to 166 mV above rest at 1.62 V and 62 to 114 mV at 1.98 V over the corners.
* The limiter's bias is five times its first size in fingers of the first widths, because its
* mismatch reached the trip through the drop on xnl (3.6 mV sigma at first).
xpn nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 60 uA into a J_n diode, gate bias of the limiter
xnn nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74      $ 1 um fingers keep nb where the limit was set
xpd h1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ always on
xph h vbp h1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3        $ 100 to 150 uA at the trip
xnh h in hs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ long, so that it draws a fifth to two thirds of the reference at rest
xnl hs nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3       $ 480 uA limit, so at most about 0.3 mA reach the diode
xdh h h vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xmh k h vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xdk k k vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xno in k vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=106 ps=106      $ x5
xrk k vss vss sky130_fd_pr__res_high_po w=0.35 l=48                                           $ 50 kOhm

* INPUT NETWORK
* The snubber is the lead network of the active loop with rfin open: above its zero the input is
* resistive, so the loop gain stops integrating before the x and y poles add their phase. Moving
* capacitance from xcin into it widened the margin on the extracted core and improved S11 too.
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                             $ 1.0 pF
xrsn in sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                        $ 100 Ohm, also keeps the input resistance positive above the band
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5                                         $ 0.7 pF, zero near 2.3 GHz

* POWER-DOWN
* vbp at vdd turns every reference off, but nb would then fall through its diode over microseconds,
* and xnl would pass a current that dies away as slowly through xnh, which rfin leaves on.
xqb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ least width, nb holds only its gate charge
* Left floating, rfin follows the PMOS leakage on its coupling (1.1 V at ss_cold, 1.7 V at tt), and the
* sink and INV3 then take 600 ns to return it after pd falls. Held at vss, it wakes on the source's side.
xqi in pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ outruns the leakage of xpo, xpgo and INV3 at ff_hot; 1 fF on rfin
.ends input_start
