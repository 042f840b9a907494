sloop-front two tones at 1 GHz +/- fdelta, code 100000, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option reltol=1e-4 vntol=1e-7 abstol=1e-13
.param ptone=-40
.param fdelta=1meg
.param settle=150n
.param vtone={2*sqrt(2*50*1m*pwr(10,ptone/10))}

* The last 1/(2 fdelta), one period of the beat, is analysed after the settling time.
.csparam tstart={settle}
.csparam tstop={settle+1/(2*fdelta)}

vdd vdd 0 {vdd}

* TWO TONES, each of ptone dBm available from 50 Ohm
vt1 src t1 dc 0 sin(0 {vtone} {1g-fdelta} 0 0)
vt2 t1 0 dc 0 sin(0 {vtone} {1g+fdelta} 0 0)
rs src p1 50
cb1 p1 rfin 300p
cb2 rfout p2 300p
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

* The run starts from the operating point, and the settling time lets the couplings and the
* gate networks take up the tones.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.z) v(p2)
tran 10p $&tstop $&tstart 10p
linearize v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.z) v(p2)
wrdata tones.txt v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.z) v(p2)
.endc
.end
