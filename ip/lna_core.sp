* sloop-front gain stage
.subckt lna_core in fb y vbp vdd vss

* INV1, transconductance stage
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.15 nf=45 ad=32.6 as=32.6 pd=238 ps=238   $ 2.7 mA at J_n 12 uA/um, gm/ID 12.5, sets the noise
xp1 x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=65.3 as=65.3 pd=476 ps=476   $ 2.7 mA at J_p 6 uA/um
xc1 in g1 sky130_fd_pr__cap_mim_m3_1 w=58 l=58                                               $ 6.7 pF, ten times the PMOS gate
xr1 g1 vbp vss sky130_fd_pr__res_high_po w=0.35 l=7.2                                        $ 7.9 kOhm, high-pass at 3 MHz

* INV2, transimpedance stage
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.3 as=36.3 pd=265 ps=265     $ 3.0 mA, so that Rf times this current exceeds Vgs_n
xp2 y g2 vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=72.5 pd=529 ps=529   $ 3.0 mA at J_p
xc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xr2 g2 vbp vss sky130_fd_pr__res_high_po w=0.35 l=6.5
xrf y x vss sky130_fd_pr__res_high_po w=5.73 l=5.5                                          $ Rf, 380 Ohm

* INV3, active feedback to the input
xn3 fb y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 48 uA, gm3 near 1/(50 Ohm x core gain)
xp3 fb g3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xc3 y g3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr3 g3 vbp vss sky130_fd_pr__res_high_po w=0.35 l=400

* input network
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                             $ 1.57 pF, moves the open-input loop crossover below the x and y poles
xrsn in sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                        $ 100 Ohm snubber keeps the input resistance positive above the band
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* wire loads (estimate)
cwx x vss 25f
cwy y vss 20f
cwin in vss 30f
.ends lna_core
