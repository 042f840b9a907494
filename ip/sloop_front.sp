.subckt sloop_front rfin rfout d0 d1 d2 d3 d4 d5 cmp_clk cmp pd lg vdd vss

* SIGNAL PATH
xcore rfin rfin yf yg z z rfout rep vbp vdd vss sloop_core
xstart rfin yf yg vbp pdi vdd vss input_start
xbias vbp ibias pdi vdd vss bias
xnets rfin yf yg z rep rfout vss sloop_nets

* CALIBRATION
xdac t0 t1 t2 t3 t4 t5 ibias z vdd vss trim_dac
xcmp rfout rep clk q pdi vdd vss comparator

* DIGITAL INPUTS AND THE COMPARATOR OUTPUT
xb0 d0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xb1 d1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xb2 d2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xb3 d3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xb4 d4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xb5 d5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbc cmp_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbq q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* MODE PINS
* pd: power-down, lg: low gain, both high-active in the vdd domain.
xbpd pd vss vss vdd vdd pdi sky130_fd_sc_hd__buf_2
xblg lg vss vss vdd vdd lgi sky130_fd_sc_hd__buf_2
.ends sloop_front

* WIRES BETWEEN THE BLOCKS (ESTIMATE)
* benches/stab.sp opens the loops of sloop_front and places this subcircuit too.
.subckt sloop_nets in yf yg z rep rfout vss
cwin in vss 30f
cwyf yf vss 5f
cwyg yg vss 5f
cwz z vss 30f
cwrep rep vss 20f
cwrfout rfout vss 20f
.ends sloop_nets
