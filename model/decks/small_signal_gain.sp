sloop-front model: gain stage, in driven, fb and z at AC ground
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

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

.nodeset v(ina)=0.8 v(outa)=0.8 v(za)=0.8 v(xa.xcore.y)=0.8 v(repa)=0.8

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 3g
wrdata gain_sweep.txt v(ina) v(xa.xcore.x) v(xa.xcore.y) i(vsa) i(vfa) i(vza)
ac lin 3 0.9g 1.1g
wrdata gain_points.txt v(ina) v(xa.xcore.x) v(xa.xcore.y) i(vsa) i(vfa) i(vza)
.endc
.end
