sloop-front start-up after a 300 ns supply dip to 0 V, with the couplings charged
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

* SUPPLY
* The supply ramps from 0 to vdd in 1 us, falls to 0 V at 2.5 us for 300 ns, and rises again in
* 1 us. The run ends 1.15 us after that.
vdip sdip 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.55u 0 2.85u 0 3.85u {vdd})

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k

* COPY
cbd1 pd1 rfind 300p
rsd1 pd1 0 50
cbd2 rfoutd pd2 300p
rld pd2 0 50
xdip rfind rfoutd lo lo lo lo lo dhi lo cmpd sdip 0 sloop_front

.control
set wr_singlescale
set wr_vecnames
save v(rfoutd) v(xdip.rep) v(sdip) v(xdip.xstart.b) v(xdip.xstart.g) v(xdip.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 5u 0 50p uic
wrdata startup_dip.txt v(rfoutd) v(xdip.rep) v(sdip) v(xdip.xstart.b) v(xdip.xstart.g) v(xdip.xstart.k)
.endc
.end
