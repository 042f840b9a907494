sloop-front model: output offset against trim code, no mismatch, one code each 400 ns
.option num_threads=1
.option klu method=gear

vdd vdd 0 {vdd}

* CODE INPUTS, EACH THROUGH 1 KOHM, AND A LOW CLOCK
* The code is 0 for the first microsecond and then rises by one each 400 ns. A transient holds
* each code because the operating point at ss_cold falls back to an unsettled transient one at
* some codes, with either solver. Gear integration, because the trapezoidal rule rings for
* hundreds of nanoseconds after each code's edge. A 10 ns step limit reads the same offsets as a
* 2 ns one within 0.1 uV in an eighth of the time.
bcode code 0 v = max(0, min(63, floor((time - 1u)/400n) + 1))
bd0 s0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bd1 s1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor(floor((v(code)+0.5)/2)/2))
bd2 s2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor(floor((v(code)+0.5)/4)/2))
bd3 s3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor(floor((v(code)+0.5)/8)/2))
bd4 s4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor(floor((v(code)+0.5)/16)/2))
bd5 s5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor(floor((v(code)+0.5)/32)/2))
rd0 s0 d0 1k
rd1 s1 d1 1k
rd2 s2 d2 1k
rd3 s3 d3 1k
rd4 s4 d4 1k
rd5 s5 d5 1k
rclk clk 0 1k
ccmp cmp 0 5f

xdut rfin rfout d0 d1 d2 d3 d4 d5 clk cmp 0 0 vdd 0 sloop_front
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(code) v(rfout) v(xdut.rep) v(xdut.xcmp.pre_p) v(xdut.xcmp.pre_n)
tran 2n 26.2u 0 10n
let offset = v(rfout) - v(xdut.rep)
let preamp = v(xdut.xcmp.pre_p) - v(xdut.xcmp.pre_n)
wrdata trim.txt v(code) offset preamp
.endc
.end
