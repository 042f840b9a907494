* a finger with a parameter that the merge does not handle; written for the merge test
.subckt pair in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15 nrd=0.1
.ends pair
