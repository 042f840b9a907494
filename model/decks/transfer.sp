sloop-front model: transfer sweep, one 100 MHz tone at the level that model/bench.py sets
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* SOURCE, OPEN-CIRCUIT AMPLITUDE FOR LEVEL DBM AVAILABLE FROM 50 OHM
.param ftone=100meg
.func vopen(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vs s 0 dc 0 sin(0 {vopen(level)} {ftone})

* 50 OHM PORTS, 3.3 NF COUPLINGS
rs s p 50
cb p in 3.3n
x in in z z out rep vdd 0 front_open
co out q 3.3n
rl q 0 50

.nodeset v(in)=0.8 v(out)=0.8 v(z)=0.8 v(x.xcore.y)=0.8 v(rep)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(s) v(q)
tran 25p 50n 0 25p
wrdata transfer.txt v(s) v(q)
.endc
.end
