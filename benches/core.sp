sloop-front drawn core alone: S21 at 0.9 GHz with its loops closed, biased by the bias block
.include ip/bias.sp
.option num_threads=1
* Since the power-down switches joined the bias, Newton needs more than its default 100
* iterations at ss_cold, -40 C, 1.62 V. With the default, ngspice falls back to a transient op,
* which lands in the stuck state.
.option itl1=1000

vdd vdd 0 {vdd}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cb1 p1 rfin 3.3n
cb2 rfout p2 3.3n

xcore rfin rfin yf yg z z rfout rep vbp vdd 0 sloop_core
xbias vbp ibias 0 vdd 0 bias
vibias ibias vdd 0
* The core alone has no start-up boosters. At ss_cold, -40 C, 1.62 V Newton failed on the bias's
* headroom latch, and ngspice's transient fallback left the core stuck with rfin near 1.07 V
* (7.3 dB). The bias's nodes are set near their released levels so that Newton converges.
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(z)=0.8 v(xcore.y)=0.8 v(rep)=0.8
.nodeset v(xbias.ok)={vdd} v(xbias.nok)=0 v(xbias.ng)=0.7 v(xbias.vpg)=0.45 v(vbp)=0.8 v(xbias.hd)=0.1 v(xbias.wake)=0

.control
sp lin 1 0.9g 0.9g
let gain = db(s_2_1)
echo "core_s21_db = $&gain"
.endc
.end
