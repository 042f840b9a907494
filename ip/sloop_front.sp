* sloop-front analog top: core, bias, trim DAC, comparator and the digital input buffers
.subckt sloop_front rfin rfout d0 d1 d2 d3 d4 d5 cmp_clk cmp vdd vss

* signal path
xcore rfin rfin z z rfout rep vbp vdd vss sloop_core
xbias vbp ibias vdd vss bias

* calibration
xdac t0 t1 t2 t3 t4 t5 ibias z vdd vss trim_dac
xcmp rfout rep clk q vdd vss comparator

* digital inputs and the comparator output
xb0 d0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xb1 d1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xb2 d2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xb3 d3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xb4 d4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xb5 d5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbc cmp_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbq q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* wire loads (estimate)
cwz z vss 30f
cwrep rep vss 20f
cwrfout rfout vss 20f
.ends sloop_front
