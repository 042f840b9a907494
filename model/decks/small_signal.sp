sloop-front model: small-signal blocks and the whole circuit at its operating point
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* GAIN STAGE: IN DRIVEN, FB AND Z AT AC GROUND
* The 1 H chokes and 1 F capacitors keep each loop closed at DC and open it at RF.
vsa sa 0 dc 0 ac 1
csa sa ina 1
lfa ina fba 1
vfa fba fa0 dc 0
cfa fa0 0 1
vza za za0 dc 0
cza za0 0 1
xa ina fba za za outa repa vdd 0 front_open
cba outa pa2 3.3n
rla pa2 0 50

* FEEDBACK INVERTER: FB DRIVEN, IN AT AC GROUND
vsb sb 0 dc 0 ac 1
csb sb fbb 1
lfb inb fbb 1
vib inb ib0 dc 0
cib ib0 0 1
xb inb fbb zb zb outb repb vdd 0 front_open
cbb outb pb2 3.3n
rlb pb2 0 50

* BUFFER: CURRENT INTO Z, IN AT AC GROUND
isc 0 zc dc 0 ac 1
cic inc 0 1
xc inc inc zc zc outc repc vdd 0 front_open
cbc outc pc2 3.3n
rlc pc2 0 50

* WHOLE CIRCUIT BETWEEN 50 OHM PORTS
vsd sd 0 dc 0 ac 1
rsd sd pd1 50
cbd1 pd1 ind 3.3n
xd ind ind zd zd outd repd vdd 0 front_open
cbd2 outd pd2 3.3n
rld pd2 0 50

.nodeset v(ina)=0.8 v(outa)=0.8 v(za)=0.8 v(xa.xcore.y)=0.8 v(repa)=0.8
.nodeset v(inb)=0.8 v(outb)=0.8 v(zb)=0.8 v(xb.xcore.y)=0.8 v(repb)=0.8
.nodeset v(inc)=0.8 v(outc)=0.8 v(zc)=0.8 v(xc.xcore.y)=0.8 v(repc)=0.8
.nodeset v(ind)=0.8 v(outd)=0.8 v(zd)=0.8 v(xd.xcore.y)=0.8 v(repd)=0.8

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ina) v(xa.xcore.y) v(za) v(outa) v(ind) v(outd) v(repd)
ac dec 20 100meg 3g
wrdata blocks.txt v(ina) v(xa.xcore.x) v(xa.xcore.y) i(vsa) i(vfa) i(vza) v(fbb) i(vsb) v(zc) v(pc2) v(pd1) v(pd2)
ac lin 3 0.9g 1.1g
wrdata points.txt v(ina) v(xa.xcore.x) v(xa.xcore.y) i(vsa) i(vfa) i(vza) v(fbb) i(vsb) v(zc) v(pc2) v(pd1) v(pd2)
.endc
.end
