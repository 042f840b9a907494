SAR co-simulation smoke test
.include $ROOT/benches/sar_cosim.inc

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK, RESET AND ENABLE
vclk clk_src vss pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_src vss pwl(0 0 320n 0 321n {vdd})
ven en_src vss pwl(0 0 1025n 0 1026n {vdd})
xrclk clk_src clk vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrst rst_src rst_n vss sky130_fd_pr__res_high_po w=5.73 l=2
xren en_src en vss sky130_fd_pr__res_high_po w=5.73 l=2

* SAR
xsar clk rst_n en vss cmp d0 d1 d2 d3 d4 d5 cmp_clk done vdd vss sar_cosim
xlcc cmp_clk vss vss vdd vdd cmp_clk_load sky130_fd_sc_hd__buf_2

* R-2R LADDER STAND-IN FOR THE DAC
xr0t n0 nt vss sky130_fd_pr__res_high_po w=0.35 l=40
xr0u nt vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xl0a d0 l0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl0b l0 n0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xs01 n0 n1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl1a d1 l1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl1b l1 n1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xs12 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl2a d2 l2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl2b l2 n2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xs23 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl3a d3 l3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl3b l3 n3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xs34 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl4a d4 l4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl4b l4 n4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xs45 n4 ladder vss sky130_fd_pr__res_high_po w=0.35 l=40
xl5a d5 l5 vss sky130_fd_pr__res_high_po w=0.35 l=40
xl5b l5 ladder vss sky130_fd_pr__res_high_po w=0.35 l=40

* FIXED LEVEL
* The divider sits near code 38.5 of 64, so the expected code is 100110.
xlvt vdd level vss sky130_fd_pr__res_high_po w=0.35 l=20
xlvb level vss vss sky130_fd_pr__res_high_po w=0.35 l=30.7

* COMPARATOR STAND-IN
* q is high while the ladder, which rises with the code, is below the level.
bq q_src vss v = {vdd} * 0.5 * (1 + tanh((v(level) - v(ladder)) / 0.005))
xrq q_src q vss sky130_fd_pr__res_high_po w=0.35 l=10
xbq q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk) v(en) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(level) v(ladder) v(vdd) v(cmp_clk)
tran 0.5n 5.5u

meas tran t_clk when v(clk)=0.9 rise=1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_strobe when v(cmp_clk)=0.9 rise=1
meas tran vdd_v find v(vdd) at=5.4u
meas tran level_v find v(level) at=5.4u
meas tran ladder_v find v(ladder) at=5.4u
meas tran b5 find v(d5) at=5.4u
meas tran b4 find v(d4) at=5.4u
meas tran b3 find v(d3) at=5.4u
meas tran b2 find v(d2) at=5.4u
meas tran b1 find v(d1) at=5.4u
meas tran b0 find v(d0) at=5.4u

let half = vdd_v / 2
let en_edge = floor((t_en - t_clk) / 100n)
let cal_cycles = floor((t_done - t_clk) / 100n) - en_edge
let strobe_edge = floor((t_strobe - t_clk) / 100n) - en_edge
let code = 32 * (b5 gt half) + 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let code_expected = floor(64 * level_v / vdd_v)
echo "cal_cycles = $&cal_cycles"
echo "strobe_edge = $&strobe_edge"
echo "code = $&code"
echo "code_expected = $&code_expected"
.endc
.end
