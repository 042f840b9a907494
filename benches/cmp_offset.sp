comparator input-referred offset at one common mode

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* INP FROM THE BUFFER OUTPUT (ABOUT 30 OHM)
vin src_p 0 dc 0.77
xrp src_p inp sky130_fd_pr__res_generic_po w=1.6 l=1

* INN FROM THE REPLICA (400 OHM, 2 PF MIM ON REP)
vrep src_n 0 dc 0.77
xrn src_n rep 0 sky130_fd_pr__res_high_po w=5.73 l=6
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* STROBE THROUGH A KIT BUFFER
vclk src_clk 0 pulse(0 {vdd} 60n 1n 1n 99n 200n)
xrclk src_clk clk_in 0 sky130_fd_pr__res_high_po w=0.69 l=2
xbclk clk_in 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOAD
xcmp inp rep clk q 0 vdd 0 comparator
xbq q 0 0 vdig vdig q_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save q vdd src_n

op
let half_op = v(vdd)/2
set half = "$&half_op"
let cm_op = v(src_n)
set cm = "$&cm_op"
destroy all

* Bisection on inp - inn with one fresh strobe per trial. Each trial starts from
* the operating point at its own input, so nothing remains to settle.
set lo = -0.032
set hi = 0.032
repeat 16
  let mid = ($lo + $hi)/2
  alter vin dc = $cm + mid
  tran 0.05n 165n
  let qend = vecmax(v(q)*(time gt 157n)*(time lt 159n))
  if qend > $half
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end

* A trip at either end of the search range is no measurement, so it prints no number.
let offset = ($lo + $hi)/2*1000
let edge = abs(offset) gt 31.9
set offset = "$&offset"
echo "trip at cm $cm V: $offset mV"
if edge
  echo "offset_mv = none, the trip lies outside the search range"
else
  echo "offset_mv = $offset"
end
.endc

.end
