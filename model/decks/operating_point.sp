sloop-front model: operating point of the front with its loops closed, every node printed
.include front.inc
.option num_threads=1
.option klu

vdd vdd 0 {vdd}

* 50 OHM PORTS, 300 PF APPLICATION COUPLINGS
rs p 0 50
cb p in 300p
xf in in z z out rep vdd 0 front_open
co out q 300p
rl q 0 50

.nodeset v(in)=0.8 v(out)=0.8 v(z)=0.8 v(xf.xcore.y)=0.8 v(rep)=0.8

.control
op
print all > operating_point.txt
.endc
.end
