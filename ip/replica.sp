.subckt replica rep vbp vdd vss
xnr rep rep vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.2 as=2.2 pd=16 ps=16      $ three INV5 fingers, same density
xpr rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.4 as=4.4 pd=32 ps=32
xcr rep vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                           $ 2 pF holds rep against comparator kickback
cwrep rep vss 10f                                                                          $ wire load (estimate)
.ends replica
