sloop-front model: buffer, current into z, in at AC ground
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

isc 0 zc dc 0 ac 1
cic inc 0 1
xc inc inc zc zc outc repc vdd 0 front_open
cbc outc pc2 3.3n
rlc pc2 0 50

.nodeset v(inc)=0.8 v(outc)=0.8 v(zc)=0.8 v(xc.xcore.y)=0.8 v(repc)=0.8

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 3g
wrdata buffer_sweep.txt v(zc) v(pc2)
ac lin 3 0.9g 1.1g
wrdata buffer_points.txt v(zc) v(pc2)
.endc
.end
