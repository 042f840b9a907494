sloop-front model: transistor two-tone of the whole circuit, 1 GHz +/- offset, level dBm a tone
.include front.inc
.option num_threads=1
.option klu
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

vdd vdd 0 {vdd}

* TWO TONES, LEVEL DBM EACH AVAILABLE FROM 50 OHM
* The upper tone starts in antiphase, so the beat's envelope rises from zero and the slow nodes
* that its rectified current moves settle within the first 150 ns. Started in phase, the IIP3 read
* 0.15 dB low after 150 ns against a run settled for 1 us.
.func vopen(dbm) {2*sqrt(2*50*1e-3*pwr(10, dbm/10))}
vt1 s t1 dc 0 sin(0 {vopen(level)} {1g-offset})
vt2 t1 0 dc 0 sin(0 {vopen(level)} {1g+offset} 0 0 180)

* 50 OHM PORTS, 300 PF APPLICATION COUPLINGS
rs s p 50
cb p in 300p
xf in in z z out rep vdd 0 front_open
co out q 300p
rl q 0 50

.nodeset v(in)=0.8 v(out)=0.8 v(z)=0.8 v(xf.xcore.y)=0.8 v(rep)=0.8

* The last 500 ns are one period of the 2 MHz beat. Steps of 10 and 20 ps, and of 25 and 33 ps,
* gave the same IIP3 within 0.01 dB.
.control
set wr_singlescale
set wr_vecnames
save v(q)
tran 25p 650n 150n 25p
linearize v(q)
wrdata two_tone.txt v(q)
.endc
.end
