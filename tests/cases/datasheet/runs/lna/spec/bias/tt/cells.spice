* The cells of bench bias
* bias
.subckt bias a b
.ends
* sky130_fd_sc_hd__buf_2
