sloop-front loop gains by Tian probes, active loop with rfin open, buffer loop with rfout open
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1
.option klu

vdd vdd 0 {vdd}
rsrc p1 0 50
cb1 p1 rfin 3.3n
cb2 rfout p2 3.3n
rload p2 0 50

* PROBES, EACH A SERIES SOURCE AND A SHUNT CURRENT INTO THE LOAD SIDE
vtl in rfin dc 0 ac 0
itl 0 in dc 0 ac 0
vtb zg z dc 0 ac 0
itb 0 zg dc 0 ac 0

* THE BLOCKS OF SLOOP_FRONT, WITH BOTH LOOPS BROUGHT OUT
xcore in rfin yf yg z zg rfout rep vbp vdd 0 sloop_core
xstart in yf yg vbp 0 vdd 0 input_start
xnets in yf yg z rep rfout 0 sloop_nets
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

.control
set wr_singlescale
set wr_vecnames

* ACTIVE LOOP, RFIN OPEN
alter rsrc 1e12
alter vtl ac = 1
ac dec 40 1k 50g
let v1 = v(in)
let i1 = i(vtl)
alter vtl ac = 0
alter itl ac = 1
ac dec 40 1k 50g
wrdata loop.txt ac1.v1 ac1.i1 v(in) i(vtl)

* BUFFER LOOP, RFOUT OPEN
alter itl ac = 0
alter rsrc 50
alter rload 1e12
alter vtb ac = 1
ac dec 40 1k 50g
let v1 = v(zg)
let i1 = i(vtb)
alter vtb ac = 0
alter itb ac = 1
ac dec 40 1k 50g
wrdata buffer.txt ac3.v1 ac3.i1 v(zg) i(vtb)
.endc
.end
