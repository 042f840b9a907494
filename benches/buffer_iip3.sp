sloop-front buffer alone: two tones as a current into z with rfin at AC ground, code 100000
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option reltol=1e-4 vntol=1e-7 abstol=1e-13
.param itone=40
.param fdelta=1meg
.param settle=150n
.param iamp={1u*pwr(10,itone/20)}

* The last 1/(2 fdelta), one period of the beat, is analysed after the settling time.
.csparam tstart={settle}
.csparam tstop={settle+1/(2*fdelta)}

vdd vdd 0 {vdd}
cb2 rfout p2 300p
rl p2 0 50

* RFIN AT AC GROUND
* 10 nF holds rfin still, so x and y carry almost no tone and INV4 is only a linear output
* conductance at z.
crfin rfin 0 10n

* TWO TONES AS A CURRENT INTO Z, each itone dB above 1 uA peak, from 10 kOhm through 300 pF
ij1 0 inj dc 0 sin(0 {iamp} {1g-fdelta} 0 0)
ij2 0 inj dc 0 sin(0 {iamp} {1g+fdelta} 0 0)
rinj inj 0 10k
cinj inj z 300p

* THE BLOCKS OF SLOOP_FRONT, WITH Z BROUGHT OUT
xcore rfin rfin yf yg z z rfout rep vbp vdd 0 sloop_core
xstart rfin yf yg vbp 0 vdd 0 input_start
xnets rfin yf yg z rep rfout 0 sloop_nets
xbias vbp ibias 0 vdd 0 bias
xdac t0 t1 t2 t3 t4 t5 ibias z vdd 0 trim_dac
xcmp rfout rep clk q 0 vdd 0 comparator
vlo lo 0 0
vhi hi 0 {vdd}
xb0 lo 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xb1 lo 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xb2 lo 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xb3 lo 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xb4 lo 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xb5 hi 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbc lo 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbq q 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(z)=0.8 v(xcore.y)=0.8 v(rep)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(xcore.y) v(z) v(p2)
tran 10p $&tstop $&tstart 10p
linearize v(xcore.y) v(z) v(p2)
wrdata tones.txt v(xcore.y) v(z) v(p2)
.endc
.end
