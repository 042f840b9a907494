sloop-front start-up booster window: each detector's margin to its trip at rest, rfin swept by a forced source
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* RAMP OF RFIN
* A slow ramp stands in for a DC sweep. The bias's replica loop fails Newton at every DC point, and
* gmin stepping made a 131-point sweep take two minutes. The ramp runs at 1 mV/us over 0.70 to
* 0.85 V, which holds every corner's rest point and the fine source's trip, and at 4 mV/us outside,
* where only the main source and the sink trip. The 0.25 us step then gives 0.25 mV and 1 mV of
* rfin a point, and every margin reads within 0.3 mV of a 0.1 mV reading.
vforce rfin 0 pwl(0 0.57 32.5u 0.70 182.5u 0.85 257.5u 1.15)

* CODE 100000 AND A LOW CLOCK
vhi hi 0 {vdd}
rlo lo 0 1k
rhi dhi hi 1k
ccmp cmp 0 5f
cb2 rfout p2 300p
rl p2 0 50

xdut rfin rfout lo lo lo lo lo dhi lo cmp 0 0 vdd 0 sloop_front
.nodeset v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

* The input is AC-coupled, so rest is where the forced source carries no current. Every booster
* current is read at its output device. The time points are written as they are, because the fine
* source's trip is read on yg, which moves 7 to 11 mV for every mV of rfin, and resampling lost it.
.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xdut.yg) i(vforce) @m.xdut.xstart.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xpgo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xno.msky130_fd_pr__nfet_01v8[id]
tran 1u 257.5u 0 0.25u
setscale v(rfin)
wrdata window.txt v(xdut.yg) i(vforce) @m.xdut.xstart.xpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xpgo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xno.msky130_fd_pr__nfet_01v8[id]
.endc
.end
