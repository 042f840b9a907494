sloop-front wake from power-down, code held
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k
ccmp cmp 0 5f

* PD THROUGH 1 KOHM WITH 1 NS EDGES
* pd rises at 50 ns, once the operating point has been written, and falls 1 us later, when the
* bias is in its zero-current state and vbp at vdd. The wake is read over the 1.5 us after that.
vpd pd_source 0 pwl(0 0 50n 0 51n {vdd} 1.05u {vdd} 1.051u 0)
rpd pd_source pd 1k

* PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50
xdut rfin rfout lo lo lo lo lo dhi lo cmp pd 0 vdd 0 sloop_front

* The bias's headroom latch and zero-current state make Newton fail at some corners, so its nodes
* start near their released levels.
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8
.nodeset v(xdut.xbias.ok)={vdd} v(xdut.xbias.nok)=0 v(xdut.xbias.ng)=0.7 v(xdut.xbias.vpg)=0.45 v(xdut.vbp)=0.8 v(xdut.xbias.hd)=0.1 v(xdut.xbias.wake)=0

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(rfout) v(xdut.rep) i(vdd) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz, as in the start-up decks
tran 1n 2.55u 0 50p
let idd = -i(vdd)
wrdata wake.txt v(pd) v(rfout) v(xdut.rep) idd v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
