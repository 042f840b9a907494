sloop-front model: whole circuit between 50 Ohm ports, at its operating point
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

vsd sd 0 dc 0 ac 1
rsd sd pd1 50
cbd1 pd1 ind 3.3n
xd ind ind zd zd outd repd vdd 0 front_open
cbd2 outd pd2 3.3n
rld pd2 0 50

.nodeset v(ind)=0.8 v(outd)=0.8 v(zd)=0.8 v(xd.xcore.y)=0.8 v(repd)=0.8

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(ind) v(xd.xcore.y) v(zd) v(outd) v(repd)
ac dec 20 100meg 3g
wrdata whole_sweep.txt v(pd1) v(pd2)
ac lin 3 0.9g 1.1g
wrdata whole_points.txt v(pd1) v(pd2)
.endc
.end
