sloop-front node voltages and node bandwidths, code 100000, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
rs src p1 50
cb1 p1 rfin 3.3n
cb2 rfout p2 3.3n
rl p2 0 50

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
op
let idd = -i(vdd)
let vin = v(rfin)
let vx = v(xdut.xcore.x)
let vy = v(xdut.xcore.y)
let vz = v(xdut.z)
let vout = v(rfout)
let vrep = v(xdut.rep)
let vbp = v(xdut.vbp)
echo "$&vin $&vx $&vy $&vz $&vout $&vrep $&vbp $&idd" > voltages.txt
ac dec 40 10meg 20g
wrdata nodes.txt v(rfin) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.z) v(rfout)
.endc
.end
