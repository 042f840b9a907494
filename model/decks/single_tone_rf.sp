sloop-front model: one tone at 1 GHz at the level that model/bench.py sets, every stage's nodes saved
.include front.inc
.option num_threads=1
.option klu
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

vdd vdd 0 {vdd}

* SOURCE, OPEN-CIRCUIT AMPLITUDE FOR LEVEL DBM AVAILABLE FROM 50 OHM
.func vopen(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vs s 0 dc 0 sin(0 {vopen(level)} 1g)

* 50 OHM PORTS, 300 PF APPLICATION COUPLINGS
rs s p 50
cb p in 300p
xf in in z z out rep vdd 0 front_open
co out q 300p
rl q 0 50

.nodeset v(in)=0.8 v(out)=0.8 v(z)=0.8 v(xf.xcore.y)=0.8 v(rep)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
tran 10p 50n 0 10p
linearize v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
wrdata single_tone_rf.txt v(in) v(xf.xcore.x) v(xf.xcore.y) v(z) v(out) v(xf.xcore.g1) v(xf.xcore.g2) v(xf.xcore.g3) v(xf.xcore.g4) v(xf.xcore.g5) v(q)
.endc
.end
