.subckt buffer y z zg out vbp vdd vss

* INV4, TRANSCONDUCTANCE INTO Z
xn4 z y vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=3.6 pd=26.5 ps=26.5       $ 0.3 mA at J_n, small because the core gain is high
xp4 z g4 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.3 as=7.3 pd=53 ps=53          $ 0.3 mA at J_p
xc4 y g4 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xr4 g4 vbp vss sky130_fd_pr__res_high_po w=0.35 l=21.5                                       $ 22 kOhm, 10 MHz

* INV5, OUTPUT INVERTER WITH RF_B FROM OUT TO Z
xn5 out zg vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=127 ps=127  $ 1.44 mA at J_n, drives 50 Ohm
xp5 out g5 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=34.8 pd=254 ps=254  $ 1.44 mA at J_p
xc5 zg g5 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xr5 g5 vbp vss sky130_fd_pr__res_high_po w=0.35 l=3.6                                        $ 4.5 kOhm, 10 MHz
xrfb out z vss sky130_fd_pr__res_high_po w=5.73 l=2.3                                       $ Rf_b, 200 Ohm

* WIRE LOADS (ESTIMATE)
cwz z vss 25f
cwout out vss 40f
.ends buffer
