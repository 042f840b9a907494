sloop-front wake from a long power-down, code 111111 held
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* CODE 111111 AND A LOW CLOCK
* The DAC's current into z restarts with the bias, so the code at the top of the range wakes
* slowest; at 100000 its net current is zero.
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k
ccmp cmp 0 5f

* PD THROUGH 1 KOHM, FALLING AT 50 NS WITH A 1 NS EDGE
* The operating point with pd high is the state after a long power-down, with rfin held at vss and
* its coupling discharged. It wakes more slowly than a power-down of 0.3 to 3 us.
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pd_source pd 1k

* PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50
xdut rfin rfout dhi dhi dhi dhi dhi dhi lo cmp pd 0 vdd 0 sloop_front

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(rfout) v(xdut.rep) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz, as in the start-up decks
tran 1n 1.55u 0 50p
wrdata wake.txt v(pd) v(rfout) v(xdut.rep) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
