* three fingers of one NMOS, one drawn turned, a second device and a resistor; written for the merge test
.subckt pair in out bias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.6 as=1.45 ps=10.6 w=10 l=0.15
X4 bias vdd vss sky130_fd_pr__res_high_po_0p35 l=27.8
Cw0 out vss 1.5e-15
.ends pair
