sloop-front whole circuit: supply ramp, calibration by the SAR, a 0.9 GHz tone, then power-down and wake
.include $ROOT/benches/sar_cosim.inc
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu
.param tramp=1u
.param ten={tramp*min(1.62/vdd, 1)}
.param ttone=5.4u
.param tstop=5.45u
.param vtone=10m
.param tpd=5.46u
.param tpdlen=0.5u
.param ccpl=300p

* SUPPLY, ramped from zero; en rises as soon as vdd reaches 1.62 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CLOCK, RESET AND ENABLE, each through 1 kOhm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
ren en_src en 1k

* PD, RAISED AFTER THE TONE FOR 0.5 US, TO THE IP AND THE SAR
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+tpdlen} {vdd} {tpd+tpdlen+1n} 0)
rpd pd_src pd 1k

* RF PORTS, 300 pF couplings; the source carries the tone after calibration
* The second sine cancels the first after 45 whole periods, so the source is quiet again for the
* power-down.
vsrc src tone_end dc 0 sin(0 {vtone} 0.9g {ttone} 0)
vend tone_end 0 dc 0 sin(0 {-vtone} 0.9g {tstop} 0)
rsrc src p1 50
cb1 p1 rfin {ccpl}
cb2 rfout p2 {ccpl}
rload p2 0 50

* THE IP AND ITS LOGIC
xdut rfin rfout d0 d1 d2 d3 d4 d5 cmp_clk cmp pd 0 vdd 0 sloop_front
xsar clk rst_n en pd cmp d0 d1 d2 d3 d4 d5 cmp_clk done vdd 0 sar_cosim

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done) v(cmp_clk) v(rfout) v(xdut.rep) v(p2) v(src) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(pd)
tran 20p 7.2u 0 1n
let idd = -i(vdd)
wrdata chain.txt v(clk) v(en) v(done) v(cmp_clk) v(rfout) v(xdut.rep) v(p2) v(src) idd v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(pd)
.endc
.end
