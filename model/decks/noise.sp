sloop-front model: output noise of each block at 0.9 GHz, noiseless 50 Ohm ports
.include front.inc
.option num_threads=1

vdd vdd 0 {vdd}
vsd sd 0 dc 0 ac 1
rsd sd pd1 50 noisy=0
cbd1 pd1 ind 3.3n
xd ind ind zd zd outd repd vdd 0 front_open
cbd2 outd pd2 3.3n
rld pd2 0 50 noisy=0
.nodeset v(ind)=0.8 v(outd)=0.8 v(zd)=0.8 v(xd.xcore.y)=0.8 v(repd)=0.8

.control
noise v(pd2) vsd lin 1 0.9g 0.9g 1
print all > noise.txt
.endc
.end
