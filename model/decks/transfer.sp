sloop-front model: transfer sweep, one 100 MHz tone at four levels, one copy a level
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* SOURCES, OPEN-CIRCUIT AMPLITUDE OF EACH LEVEL IN DBM AVAILABLE FROM 50 OHM
.param ftone=100meg
.func vopen(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vs1 s1 0 dc 0 sin(0 {vopen(-44)} {ftone})
vs2 s2 0 dc 0 sin(0 {vopen(-41)} {ftone})
vs3 s3 0 dc 0 sin(0 {vopen(-38)} {ftone})
vs4 s4 0 dc 0 sin(0 {vopen(-35)} {ftone})

* ONE CIRCUIT A LEVEL, 50 OHM PORTS, 3.3 NF COUPLINGS
rs1 s1 p1 50
cb1 p1 in1 3.3n
x1 in1 in1 z1 z1 out1 rep1 vdd 0 front_open
co1 out1 q1 3.3n
rl1 q1 0 50
rs2 s2 p2 50
cb2 p2 in2 3.3n
x2 in2 in2 z2 z2 out2 rep2 vdd 0 front_open
co2 out2 q2 3.3n
rl2 q2 0 50
rs3 s3 p3 50
cb3 p3 in3 3.3n
x3 in3 in3 z3 z3 out3 rep3 vdd 0 front_open
co3 out3 q3 3.3n
rl3 q3 0 50
rs4 s4 p4 50
cb4 p4 in4 3.3n
x4 in4 in4 z4 z4 out4 rep4 vdd 0 front_open
co4 out4 q4 3.3n
rl4 q4 0 50

.nodeset v(in1)=0.8 v(out1)=0.8 v(z1)=0.8 v(x1.xcore.y)=0.8 v(rep1)=0.8
.nodeset v(in2)=0.8 v(out2)=0.8 v(z2)=0.8 v(x2.xcore.y)=0.8 v(rep2)=0.8
.nodeset v(in3)=0.8 v(out3)=0.8 v(z3)=0.8 v(x3.xcore.y)=0.8 v(rep3)=0.8
.nodeset v(in4)=0.8 v(out4)=0.8 v(z4)=0.8 v(x4.xcore.y)=0.8 v(rep4)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(s1) v(q1) v(s2) v(q2) v(s3) v(q3) v(s4) v(q4)
tran 25p 50n 0 25p
wrdata transfer.txt v(s1) v(q1) v(s2) v(q2) v(s3) v(q3) v(s4) v(q4)
.endc
.end
