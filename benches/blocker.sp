sloop-front blocker recovery, a 200 ns burst at rfin after the trim search, comparator idle
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu
.param pblock=-20
.param fblock=0.9g
.param tblock=100n
.param lblock=200n
.param vblock={2*sqrt(2*50*1m*pwr(10,pblock/10))}

vdd vdd 0 {vdd}

* BURST
* The second source cancels the first from tblock + lblock on. The burst holds a whole number of
* periods, so it starts and ends at a zero crossing.
vblk1 src s1 dc 0 sin(0 {vblock} {fblock} {tblock} 0)
vblk2 s1 0 dc 0 sin(0 {-vblock} {fblock} {tblock+lblock} 0)
rs src p1 50
cb1 p1 rfin 300p
cb2 rfout p2 300p
rl p2 0 50

* TRIM CODE AND A LOW CLOCK, EACH THROUGH 1 KOHM
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rd0 b0 d0 1k
rd1 b1 d1 1k
rd2 b2 d2 1k
rd3 b3 d3 1k
rd4 b4 d4 1k
rd5 b5 d5 1k
rclk clk 0 1k
ccmp cmp 0 5f

xdut rfin rfout d0 d1 d2 d3 d4 d5 clk cmp 0 0 vdd 0 sloop_front
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

.control
set wr_singlescale
set wr_vecnames

* TRIM SEARCH
* The SAR's search on operating points: each trial bit is kept when rfout sits above rep, since a
* higher code lowers rfout. The transient then starts from the operating point at that code, as
* after calibration with the comparator idle.
op
let supply = v(vdd)
set supply = "$&supply"
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $supply
  op
  set kept$bit = 0
  if v(rfout) > v(xdut.rep)
    set kept$bit = 1
  else
    alter vb$bit dc = 0
  end
end
let code = 32 * $kept5 + 16 * $kept4 + 8 * $kept3 + 4 * $kept2 + 2 * $kept1 + $kept0
echo "trim_code = $&code"

* BURST AND RECOVERY
* a 20 ps step resolves the boosters' loops near 1 GHz
save v(rfout) v(xdut.rep) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k) v(rfin) v(xdut.yg)
tran 20p 1u 0 20p
linearize v(rfout) v(xdut.rep) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k) v(rfin) v(xdut.yg)
wrdata blocker.txt v(rfout) v(xdut.rep) v(xdut.xstart.b) v(xdut.xstart.g) v(xdut.xstart.k) v(rfin) v(xdut.yg)
.endc
.end
