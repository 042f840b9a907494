sloop-front start-up from zero nodes, supply ramped from 0 to vdd in 1 us, then a 300 ns dip to 0 V
.option num_threads=1
.option klu

* SUPPLY
* The supply ramps from 0 to vdd in 1 us, falls to 0 V at 2.5 us for 300 ns, and rises again in
* 1 us. The ramp case is judged up to 2.3 us, 1.3 us after the ramp, so that a start-up slower than
* 1 us cannot read as settled. The dip case is judged from 2.5 us, with the couplings charged, to
* the end of the run 1.15 us after the supply is back.
vsupply supply 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.55u 0 2.85u 0 3.85u {vdd})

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

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
* a 50 ps step resolves a booster loop that rings near 1 GHz
tran 1n 5u 0 50p uic
wrdata startup_ramp.txt v(rfout) v(xdut.rep) v(supply) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k)
.endc
.end
