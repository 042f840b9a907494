sloop-front start-up: three copies, from zero nodes, from the bias's zero-current state, and with rfin at vdd
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

* SUPPLIES
* The ramp rises from 0 to vdd in 1 us. The held supply is at vdd from t = 0. The run ends 1.3 us
* after the ramp, so that a start-up slower than 1 us cannot read as settled.
vramp sramp 0 pwl(0 0 1u {vdd})
vheld sheld 0 {vdd}

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k

* RAMP FROM ZERO NODES
cbr1 pr1 rfinr 300p
rsr1 pr1 0 50
cbr2 rfoutr pr2 300p
rlr pr2 0 50
xramp rfinr rfoutr lo lo lo lo lo dhi lo cmpr sramp 0 sloop_front

* BIAS HELD IN ITS ZERO-CURRENT STATE, SUPPLY ALREADY UP
cbh1 ph1 rfinh 300p
rsh1 ph1 0 50
cbh2 rfouth ph2 300p
rlh ph2 0 50
xheld rfinh rfouth lo lo lo lo lo dhi lo cmph sheld 0 sloop_front

* RFIN AT VDD, SUPPLY ALREADY UP
cbs1 ps1 rfins 300p
rss1 ps1 0 50
cbs2 rfouts ps2 300p
rls ps2 0 50
xstuck rfins rfouts lo lo lo lo lo dhi lo cmps sheld 0 sloop_front

.ic v(xheld.vbp)={vdd} v(xheld.xbias.ng)=0 v(rfins)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rfoutr) v(xramp.rep) v(sramp) v(xramp.xstart.b) v(xramp.xstart.g) v(xramp.xstart.k) v(rfouth) v(xheld.rep) v(sheld) v(xheld.xstart.b) v(xheld.xstart.g) v(xheld.xstart.k) v(rfouts) v(xstuck.rep) v(xstuck.xstart.b) v(xstuck.xstart.g) v(xstuck.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 2.3u 0 50p uic
wrdata startup.txt v(rfoutr) v(xramp.rep) v(sramp) v(xramp.xstart.b) v(xramp.xstart.g) v(xramp.xstart.k) v(rfouth) v(xheld.rep) v(sheld) v(xheld.xstart.b) v(xheld.xstart.g) v(xheld.xstart.k) v(rfouts) v(xstuck.rep) v(sheld) v(xstuck.xstart.b) v(xstuck.xstart.g) v(xstuck.xstart.k)
.endc
.end
