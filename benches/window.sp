sloop-front start-up booster window: each detector's margin to its trip at rest, rfin swept by a forced source
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* SLOW RAMP OF RFIN
* A ramp of 1 mV/us stands in for a DC sweep. The bias's replica loop fails Newton at every DC
* point, and gmin stepping made the 131-point sweep take two minutes. The ramp reads every margin
* within 0.4 mV of the DC sweep at tt, ss_cold and ff_hot.
vforce rfin 0 pwl(0 0.55 650u 1.2)

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k
ccmp cmp 0 5f
cb2 rfout p2 300p
rl p2 0 50

xdut rfin rfout lo lo lo lo lo dhi lo cmp vdd 0 sloop_front
.nodeset v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

* The input is AC-coupled, so rest is where the forced source carries no current. Every booster
* current is read at its output device.
.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xdut.yg) i(vforce) @m.xdut.xstart.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xpgo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xno.msky130_fd_pr__nfet_01v8[id]
tran 5u 650u 0 0.25u
linearize v(rfin) v(xdut.yg) i(vforce) @m.xdut.xstart.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xpgo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xno.msky130_fd_pr__nfet_01v8[id]
setscale v(rfin)
wrdata window.txt v(xdut.yg) i(vforce) @m.xdut.xstart.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xpgo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xno.msky130_fd_pr__nfet_01v8[id]
.endc
.end
