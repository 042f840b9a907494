sloop-front model: feedback inverter, fb driven, in at AC ground
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* The 1 H choke and 1 F capacitors keep the loop closed at DC and open it at RF.
vsb sb 0 dc 0 ac 1
csb sb fbb 1
lfb inb fbb 1
vib inb ib0 dc 0
cib ib0 0 1
xb inb fbb zb zb outb repb vdd 0 front_open
cbb outb pb2 3.3n
rlb pb2 0 50

.nodeset v(inb)=0.8 v(outb)=0.8 v(zb)=0.8 v(xb.xcore.y)=0.8 v(repb)=0.8

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 3g
wrdata feedback_sweep.txt v(fbb) i(vsb)
ac lin 3 0.9g 1.1g
wrdata feedback_points.txt v(fbb) i(vsb)
.endc
.end
