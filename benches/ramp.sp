sloop-front supply current over a quasi-static supply ramp from 0 to 1.98 V, en low
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

* SUPPLY
* 100 us from 0 to 1.98 V at every corner. A 200 us ramp gives the same largest current within
* 0.4 % at tt (doc/inrush.md), so the circuit follows the supply quasi-statically.
vdd vdd 0 pwl(0 0 100u 1.98)

* CODE 100000 FROM THE RAMPED SUPPLY, CLOCK LOW
rlo lo 0 1k
rhi dhi vdd 1k

* RF PORTS
cb1 p1 rfin 300p
rs1 p1 0 50
cb2 rfout p2 300p
rl p2 0 50

xdut rfin rfout lo lo lo lo lo dhi lo cmp 0 0 vdd 0 sloop_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(xdut.vbp) v(rfout) v(xdut.rep)
* a transient, since an operating point at each supply would hide which state the bias is in
tran 20n 100u 0 20n
let idd = -i(vdd)
wrdata ramp.txt v(vdd) idd v(xdut.vbp) v(rfout) v(xdut.rep)
let idd_ramp_ma = vecmax(idd) * 1e3
let peak = idd eq vecmax(idd)
let vdd_peak_v = vecmax(v(vdd) * peak)
echo "idd_ramp_ma = $&idd_ramp_ma"
echo "vdd_peak_v = $&vdd_peak_v"
.endc
.end
