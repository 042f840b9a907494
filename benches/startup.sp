sloop-front start-up: four copies, from zero nodes, from the bias's zero-current state, with rfin at vdd, and through a supply dip
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1

* SUPPLIES
* The ramp rises from 0 to vdd in 1 us. The held supply is at vdd from t = 0. The dip ramps,
* falls to 0 V at 2.5 us for 300 ns, and rises again in 1 us.
vramp sramp 0 pwl(0 0 1u {vdd})
vheld sheld 0 {vdd}
vdip sdip 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.55u 0 2.85u 0 3.85u {vdd})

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

* SUPPLY DIP WITH THE COUPLINGS CHARGED
cbd1 pd1 rfind 300p
rsd1 pd1 0 50
cbd2 rfoutd pd2 300p
rld pd2 0 50
xdip rfind rfoutd lo lo lo lo lo dhi lo cmpd sdip 0 sloop_front

.ic v(xheld.vbp)={vdd} v(xheld.xbias.ng)=0 v(rfins)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rfoutr) v(xramp.rep) v(rfouth) v(xheld.rep) v(rfouts) v(xstuck.rep) v(rfoutd) v(xdip.rep)
tran 1n 6u 0 2n uic
wrdata startup.txt v(rfoutr) v(xramp.rep) v(rfouth) v(xheld.rep) v(rfouts) v(xstuck.rep) v(rfoutd) v(xdip.rep)
.endc
.end
