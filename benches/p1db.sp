sloop-front single tone for compression, code 100000, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option reltol=1e-4 vntol=1e-7 abstol=1e-13
.param ptone=-40
.param ftone=0.9g
.param vtone={2*sqrt(2*50*1m*pwr(10,ptone/10))}

vdd vdd 0 {vdd}

* ONE TONE, ptone dBm available from 50 Ohm
vsrc src 0 dc 0 sin(0 {vtone} {ftone} 0 0)
rs src p1 50
cb1 p1 rfin 300p
cb2 rfout p2 300p
rl p2 0 50

* CODE 100000 AND A LOW CLOCK, EACH THROUGH 1 KOHM
vhi hi 0 {vdd}
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 hi 1k
rclk clk 0 1k
ccmp cmp 0 5f

xdut rfin rfout d0 d1 d2 d3 d4 d5 clk cmp 0 0 vdd 0 sloop_front
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

* The tone starts at the operating point, and a large one shifts rfin and the gate networks,
* which settle within about 300 ns. The last 200 ns are analysed in two halves, so that a level
* still drifting shows as a difference between them.
.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xdut.xcore.y) v(xdut.z) v(p2)
tran 20p 500n 300n 20p
linearize v(rfin) v(xdut.xcore.y) v(xdut.z) v(p2)
wrdata tone.txt v(rfin) v(xdut.xcore.y) v(xdut.z) v(p2)
.endc
.end
