sloop-front start-up from zero nodes, supply ramped from 0 to vdd in 1 us
.option num_threads=1
.option klu

* SUPPLY
* The run ends 1.3 us after the ramp, so that a start-up slower than 1 us cannot read as settled.
vsupply supply 0 pwl(0 0 1u {vdd})

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k

* PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50
xdut rfin rfout lo lo lo lo lo dhi lo cmp supply 0 sloop_front

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 2.3u 0 50p uic
wrdata startup_ramp.txt v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
