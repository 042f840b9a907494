.subckt sloop_core in fb yf yg z zg out rep vbp vdd vss

* INV1, TRANSCONDUCTANCE STAGE
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.15 nf=45 ad=32.6 as=32.6 pd=238 ps=238   $ 2.7 mA at J_n 12 uA/um, gm/ID 12.5, sets the noise
xp1 x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=65.3 as=65.3 pd=476 ps=476   $ 2.7 mA at J_p 6 uA/um
xc1a in g1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                              $ four 1.7 pF plates, ten times the PMOS gate
xc1b in g1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1c in g1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1d in g1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xr1 g1 vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.4                                        $ 2.4 kOhm, high-pass at 10 MHz

* INV2, TRANSIMPEDANCE STAGE
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.3 as=36.3 pd=265 ps=265     $ 3.0 mA; with x low, Rf x 3 mA holds y above Vgs_n, so rfin has one DC state
xp2 y g2 vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=72.5 pd=529 ps=529   $ 3.0 mA at J_p
xc2a x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2b x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2c x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2d x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr2 g2 vbp vss sky130_fd_pr__res_high_po w=0.35 l=1.2                                        $ 2.2 kOhm, 10 MHz
xrf y x vss sky130_fd_pr__res_high_po w=5.73 l=5.75                                         $ Rf, 390 Ohm; Rf x I(INV2) clears Vgs_n at every corner

* INV3, ACTIVE FEEDBACK TO THE INPUT
* Its PMOS gate is coupled to y through about four times its own gate capacitance, so the PMOS adds
* most of its gm and the square-law terms of the two devices largely cancel. INV3 sees the largest
* swing in the core, and with the PMOS half coupled its second-order current at rfin set the IM3.
* Rf is lowered with it to hold the input match.
xn3 fb y vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 60 uA at J_n
xp3 fb g3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6    $ 60 uA at J_p
xc3 y g3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                  $ 75 fF
xr3a g3 g3a vss sky130_fd_pr__res_high_po w=0.35 l=27.8                                       $ six bars of 29.5 kOhm, 177 kOhm, high-pass near 10 MHz
xr3b g3a g3b vss sky130_fd_pr__res_high_po w=0.35 l=27.8
xr3c g3b g3c vss sky130_fd_pr__res_high_po w=0.35 l=27.8
xr3d g3c g3d vss sky130_fd_pr__res_high_po w=0.35 l=27.8
xr3e g3d g3e vss sky130_fd_pr__res_high_po w=0.35 l=27.8
xr3f g3e vbp vss sky130_fd_pr__res_high_po w=0.35 l=27.8

* INV4, TRANSCONDUCTANCE INTO Z
xn4 z y vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=3.6 pd=26.5 ps=26.5       $ 0.3 mA at J_n, small because the core gain is high
xp4 z g4 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.3 as=7.3 pd=53 ps=53          $ 0.3 mA at J_p
xc4 y g4 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xr4 g4 vbp vss sky130_fd_pr__res_high_po w=0.35 l=21.5                                       $ 22 kOhm, 10 MHz

* INV5 AND THE REPLICA
* INV5 is four pieces and the replica three single fingers between them, in one NMOS row and one
* PMOS row, so that the replica tracks INV5's density along the row.
xn5a out zg vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.7 ps=31.7    $ 1.44 mA in all at J_n, drives 50 Ohm
xn5b out zg vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.7 ps=31.7
xn5c out zg vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.7 ps=31.7
xn5d out zg vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.7 ps=31.7
xp5a out g5 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5
xp5b out g5 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5
xp5c out g5 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5
xp5d out g5 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5
xc5a zg g5 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc5b zg g5 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xr5 g5 vbp vss sky130_fd_pr__res_high_po w=0.35 l=3.6                                        $ 4.5 kOhm, 10 MHz
xrfb out z vss sky130_fd_pr__res_high_po w=5.73 l=2.3                                       $ Rf_b, 200 Ohm
xnra rep rep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ three INV5 fingers, same density
xnrb rep rep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnrc rep rep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpra rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xprb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xprc rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcra rep vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6                                       $ 2 pF in two plates holds rep against comparator kickback
xcrb rep vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* DETECTOR FILTERS OF THE INPUT START-UP
* The boosters sense y only through these filters, which stay in the drawn core. y is non-inverting
* to in, so an unfiltered y wire beside the input would close positive feedback around the active loop.
xryf y yf vss sky130_fd_pr__res_high_po w=0.35 l=19                                              $ 20 kOhm and 0.1 pF, 2 ns
xcyf yf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xryg y yg vss sky130_fd_pr__res_high_po w=0.35 l=19                                              $ 20 kOhm and 0.5 pF, 10 ns
xcyg yg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends sloop_core
