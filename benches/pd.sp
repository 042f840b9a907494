sloop-front supply current with pd high, after the circuit has run at its operating point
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

* PD THROUGH 1 KOHM WITH A 1 NS EDGE
* pd rises at 50 ns, once the operating point has been written, and stays high. The current is
* read at the end of the run, 10 us later, where the slowest tail (the couplings of the core's
* PMOS gates following rfout and z down, fed from vdd through vbp) has settled.
vpd pd_source 0 pwl(0 0 50n 0 51n {vdd})
rpd pd_source pd 1k

* PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50
xdut rfin rfout lo lo lo lo lo dhi lo cmp pd 0 vdd 0 sloop_front

.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8
.nodeset v(xdut.xbias.ok)={vdd} v(xdut.xbias.nok)=0 v(xdut.xbias.ng)=0.7 v(xdut.xbias.vpg)=0.45 v(xdut.vbp)=0.8 v(xdut.xbias.hd)=0.1 v(xdut.xbias.wake)=0

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(rfout) v(xdut.rep) i(vdd)
* a transient, since an operating point would hide which state the bias is in
tran 1n 10.05u 0 2n
let idd = -i(vdd)
wrdata pd.txt v(pd) v(rfout) v(xdut.rep) idd
.endc
.end
