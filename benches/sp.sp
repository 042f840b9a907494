sloop-front S-parameters, code 100000, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cb1 p1 rfin 3.3n
cb2 rfout p2 3.3n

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

.control
set wr_singlescale
set wr_vecnames
sp dec 40 10meg 20g
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
