sloop-front start-up from the bias's zero-current state, supply already up
.option num_threads=1
.option klu

* SUPPLY
* The supply is at vdd from t = 0. The run lasts 2.3 us, as long as the ramp case, because rfout - rep
* still creeps by a few tenths of a millivolt after 1.3 us while the bias finishes starting, and the
* settling time is taken against the value at the end of the run.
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

* zero-current state of the beta-multiplier
.ic v(xdut.vbp)={vdd} v(xdut.xbias.ng)=0

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 2.3u 0 50p uic
wrdata startup_held.txt v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
