* SLOOP_FRONT WITH BOTH LOOPS BROUGHT OUT, CODE 100000, COMPARATOR IDLE
.subckt front_open in fb z zg out rep vdd vss
xcore in fb yf yg z zg out rep vbp vdd vss sloop_core
xstart in yf yg vbp vss vdd vss input_start
xnets in yf yg z rep out vss sloop_nets
xbias vbp ibias vss vdd vss bias
xdac t0 t1 t2 t3 t4 t5 ibias z vdd vss trim_dac
xcmp out rep clk q vss vdd vss comparator
rlo lo vss 1k
rhi hi vdd 1k
xb0 lo vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xb1 lo vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xb2 lo vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xb3 lo vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xb4 lo vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xb5 hi vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbc lo vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbq q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
ccmp cmp vss 5f
.ends front_open
