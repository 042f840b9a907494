sloop-front model: node voltages per volt of source and per ampere into each stage's drain, 300 pF couplings
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* 50 OHM PORTS, 300 PF APPLICATION COUPLINGS
vs s 0 dc 0 ac 0
rs s p 50
cb p in 300p
xf in in z z out rep vdd 0 front_open
co out q 300p
rl q 0 50

* ONE SOURCE A RUN: THE PORT, THEN EACH DRAIN
iin 0 in dc 0 ac 0
ix 0 xf.xcore.x dc 0 ac 0
iy 0 xf.xcore.y dc 0 ac 0
iz 0 z dc 0 ac 0
iout 0 out dc 0 ac 0

.nodeset v(in)=0.8 v(out)=0.8 v(z)=0.8 v(xf.xcore.y)=0.8 v(rep)=0.8

* The tone, its second and third harmonics, and the difference frequencies of tones 1 and
* 10 MHz either side of 1 GHz.
.control
set wr_singlescale
set wr_vecnames
alter vs acmag=1
ac lin 3 1g 3g
wrdata source_high.txt v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
ac dec 1 2meg 20meg
wrdata source_low.txt v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
alter vs acmag=0
foreach drain in in x y z out
  alter i$drain acmag=1
  ac lin 3 1g 3g
  wrdata {$drain}_high.txt v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
  ac dec 1 2meg 20meg
  wrdata {$drain}_low.txt v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
  alter i$drain acmag=0
end
.endc
.end
