sloop-front start-up with rfin started at vdd, supply already up
.option num_threads=1
.option klu

* SUPPLY
* The supply is at vdd from t = 0, and the run ends 1.3 us later.
vsupply supply 0 {vdd}

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k

* PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50
xdut rfin rfout lo lo lo lo lo dhi lo cmp 0 0 supply 0 sloop_front

.ic v(rfin)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 1.3u 0 50p uic
wrdata startup_stuck.txt v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
