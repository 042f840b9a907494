sloop-front whole circuit: pd high from power-up while en rises, then the calibration after pd falls
.include $ROOT/benches/sar_cosim.inc
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu
.param tramp=1u
.param ten={tramp*min(1.62/vdd, 1)}
.param tpdoff=3.0u

* SUPPLY, ramped from zero; en rises as soon as vdd reaches 1.62 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CLOCK, RESET AND ENABLE, each through 1 kOhm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
ren en_src en 1k

* PD, TO THE IP AND THE SAR
* pd is high through the supply ramp and while en rises, and falls after the SAR's first strobe
* would have come.
vpd pd_src 0 pwl(0 {vdd} {tpdoff} {vdd} {tpdoff+1n} 0)
rpd pd_src pd 1k

* RF PORTS, 300 pF couplings, quiet source
rsrc 0 p1 50
cb1 p1 rfin 300p
cb2 rfout p2 300p
rload p2 0 50

* THE IP AND ITS LOGIC
xdut rfin rfout d0 d1 d2 d3 d4 d5 cmp_clk cmp pd 0 vdd 0 sloop_front
xsar clk rst_n en pd cmp d0 d1 d2 d3 d4 d5 cmp_clk done vdd 0 sar_cosim

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done) v(cmp_clk) v(rfout) v(xdut.rep) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 20p 7.6u 0 1n
wrdata pd_en.txt v(clk) v(en) v(done) v(cmp_clk) v(rfout) v(xdut.rep) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
