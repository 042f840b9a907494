* SAR LOGIC IMAGE
* Verilator model of rtl/sloop_sar_cosim.sv, built by ngspice vlnggen before any deck that includes this file.
* It is two-state and runs only on an input change, so it keeps no time of its own and survives a rejected timestep.
.model sloop_sar_logic d_cosim simulation="$ROOT/build/rtl/cosim/sloop_sar_cosim.so" delay=100p

* BRIDGES
* One threshold at vdd/2, so that no input passes through the unknown state, which the two-state model ignores.
.model sloop_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sloop_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt sar_cosim clk rst_n en pd cmp d0 d1 d2 d3 d4 d5 cmp_clk done vdd vss

* INPUT BUFFERS
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_2
xben en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_2
xbpd pd vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_2
xbcmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_2

* LOGIC
ain [clk_b rst_n_b en_b pd_b cmp_b] [clk_d rst_n_d en_d pd_d cmp_d] sloop_sar_in
asar [clk_d rst_n_d en_d pd_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d done_d] sloop_sar_logic
aout [d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d done_d] [d5_a d4_a d3_a d2_a d1_a d0_a cmp_clk_a done_a] sloop_sar_out

* OUTPUT BUFFERS
xbd5 d5_a vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd4 d4_a vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd3 d3_a vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd2 d2_a vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd1 d1_a vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd0 d0_a vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbcc cmp_clk_a vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends sar_cosim
