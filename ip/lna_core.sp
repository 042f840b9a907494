.subckt lna_core in fb y vbp vdd vss

* INV1, TRANSCONDUCTANCE STAGE
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.15 nf=45 ad=32.6 as=32.6 pd=238 ps=238   $ 2.7 mA at J_n 12 uA/um, gm/ID 12.5, sets the noise
xp1 x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=65.3 as=65.3 pd=476 ps=476   $ 2.7 mA at J_p 6 uA/um
xc1 in g1 sky130_fd_pr__cap_mim_m3_1 w=58 l=58                                               $ 6.7 pF, ten times the PMOS gate
xr1 g1 vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.4                                        $ 2.4 kOhm, high-pass at 10 MHz

* INV2, TRANSIMPEDANCE STAGE
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.3 as=36.3 pd=265 ps=265     $ 3.0 mA; with x low, Rf x 3 mA holds y above Vgs_n, so rfin has one DC state
xp2 y g2 vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=72.5 pd=529 ps=529   $ 3.0 mA at J_p
xc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xr2 g2 vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.2                                        $ 2.2 kOhm, 10 MHz
xrf y x vss sky130_fd_pr__res_high_po w=5.73 l=7.2                                          $ Rf, 470 Ohm; Rf x I(INV2) clears Vgs_n at every corner

* INV3, ACTIVE FEEDBACK TO THE INPUT
* Its PMOS gate is coupled to y through a capacitor near its own gate capacitance, so the PMOS adds
* about half its gm. A full coupling would raise the loop gain too far; none leaves rfin above 50 Ohm.
xn3 fb y vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 60 uA at J_n
xp3 fb g3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6    $ 60 uA at J_p
xc3 y g3 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75                                            $ 15 fF
xr3 g3 vbp vss sky130_fd_pr__res_high_po w=0.35 l=167                                         $ 177 kOhm, high-pass near 30 MHz

* INPUT START-UP
* Rfin low after power-up leaves y low, rfin high leaves it high. Outside a window around the
* operating point of y, a 2.4 mA source or a 1.2 mA sink drives rfin back toward it. Their detector
* NMOS trip at one third and three times J_n, so the window tracks y over corners. The filter is
* short, because a booster that keeps running past the window overshoots rfin.
xryf y yf vss sky130_fd_pr__res_high_po w=0.35 l=19                                              $ 20 kOhm and 0.1 pF, 2 ns
xcyf yf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpn nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 12 uA into a J_n diode, gate bias of the sink
xnn nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y LOW: SOURCE
xnl dl yf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ dl rises where the NMOS falls to J_n / 3
xpl dl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xil dlb dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjl dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc sc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=58 pd=423 ps=423         $ 2.4 mA, off while the bias is down
xps in dlb sc vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3

* Y A LITTLE LOW: SOURCE
* It finishes the last tens of mV, which INV3 alone would take 0.5 us to slew.
xryg y yg vss sky130_fd_pr__res_high_po w=0.35 l=19                                              $ 20 kOhm and 0.5 pF, 10 ns
xcyg yg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xnm dm yg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ dm rises where the NMOS falls to J_n / 2
xpm dm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xim dmb dm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjm dmb dm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcm scm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5     $ 0.36 mA
xpsm in dmb scm vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Y HIGH: SINK
xnh dh yf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dh falls where the NMOS reaches 3 J_n
xph dh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xih dhb dh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjh dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns in dhb kc vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xnc kc nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=106 ps=106      $ 1.2 mA at J_n

* INPUT NETWORK
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                             $ 1.8 pF, moves the open-input loop crossover below the x and y poles
xrsn in sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                        $ 100 Ohm snubber keeps the input resistance positive above the band
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* WIRE LOADS (ESTIMATE)
cwx x vss 25f
cwy y vss 20f
cwin in vss 30f
.ends lna_core
