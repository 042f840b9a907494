sloop-front supply rejection, a small signal on vdd to the 50 Ohm load, code 100000, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu
.param ccpl=300p

* The whole IP, the bias included, sits on the one vdd that carries the signal. The code pin that
* is high is tied to that supply, as a logic output on it would be.
vdd vdd 0 dc {vdd} ac 1

* RF PORTS, terminated in 50 Ohm
rs p1 0 50
cb1 p1 rfin {ccpl}
cb2 rfout p2 {ccpl}
rl p2 0 50

* CODE 100000 AND A LOW CLOCK, EACH THROUGH 1 KOHM
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 vdd 1k
rclk clk 0 1k
ccmp cmp 0 5f

xdut rfin rfout d0 d1 d2 d3 d4 d5 clk cmp 0 0 vdd 0 sloop_front
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(rfout) v(xdut.vbp)
ac dec 40 1meg 3g
wrdata supply.txt v(p2) v(rfout) v(xdut.vbp)
.endc
.end
