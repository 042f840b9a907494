comparator trip point, kickback on rep and resolution time

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* INP FROM THE BUFFER OUTPUT (ABOUT 30 OHM)
vin src_p 0 dc 0.77
vstep step_p src_p pulse(0 0 140n 5n 5n 1u 2u)
xrp step_p inp sky130_fd_pr__res_generic_po w=1.6 l=1

* INN FROM THE REPLICA (400 OHM, 2 PF MIM ON REP)
vrep src_n 0 dc 0.77
xrn src_n rep 0 sky130_fd_pr__res_high_po w=5.73 l=6
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* STROBE THROUGH A KIT BUFFER
vclk src_clk 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
xrclk src_clk clk_in 0 sky130_fd_pr__res_high_po w=0.69 l=2
xbclk clk_in 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOAD
xcmp inp rep clk q 0 vdd 0 comparator
xbq q 0 0 vdig vdig q_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save q clk rep vdd vdd#branch

op
let half_op = v(vdd)/2
set half = "$&half_op"
set worst_trip = 0
set worst_kick = 0
set worst_resolve = 0
set worst_idle = 0
set worst_peak = 0
destroy all

foreach cm 0.60 0.77 0.95
  alter vrep dc = $cm
  alter @vstep[pulse] = [ 0 0 140n 5n 5n 1u 2u ]

  * bisection on inp - inn, one fresh strobe per trial
  set lo = -0.02
  set hi = 0.02
  repeat 14
    let mid = ($lo + $hi)/2
    alter vin dc = $cm + mid
    tran 0.05n 125n
    let qend = vecmax(v(q)*(time gt 117n)*(time lt 119n))
    let rep_before = v(rep)[0]
    let rep_after = vecmax(v(rep)*(time gt 118.5n)*(time lt 119n))
    let kick = floor(abs(rep_after - rep_before)*1e6 + 0.5)/1000
    let peak = max(rep_before - vecmin(v(rep)), vecmax(v(rep)) - rep_before)*1000
    set kick = "$&kick"
    set peak = "$&peak"
    if qend > $half
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let trip = ($lo + $hi)/2*1000
  let trip_mag = abs(trip)
  set trip = "$&trip"
  echo "trip at cm $cm V: $trip mV, kickback $kick mV at the end of the strobe, $peak mV at its peak"
  if $&trip_mag > $worst_trip
    set worst_trip = "$&trip_mag"
  end
  if $kick > $worst_kick
    set worst_kick = "$kick"
  end
  if $peak > $worst_peak
    set worst_peak = "$peak"
  end

  * q rises: a strobe at -20 mV sets q low, then +1 mV beyond the trip
  alter vin dc = $cm + $trip/1000 + 0.001
  alter @vstep[pulse] = [ -0.021 0 140n 5n 5n 1u 2u ]
  tran 0.02n 330n
  let clk_low = integ((v(clk) lt $half)*(time gt 150n)*(time lt 300n))
  let q_low = integ((v(q) lt $half)*(time gt 150n)*(time lt 300n))
  let rise_ns = (q_low[length(q_low)-1] - clk_low[length(clk_low)-1])*1e9
  let q_before = vecmax(v(q)*(time gt 190n)*(time lt 200n))
  if q_before > $half
    let rise_ns = 999
  end
  let idle = integ(vdd#branch*(time gt 170n)*(time lt 215n))
  let idle_na = abs(idle[length(idle)-1])/45e-9*1e9
  set rise = "$&rise_ns"
  if idle_na > $worst_idle
    set worst_idle = "$&idle_na"
  end
  destroy all

  * q falls: a strobe at +20 mV sets q high, then -1 mV beyond the trip
  alter vin dc = $cm + $trip/1000 - 0.001
  alter @vstep[pulse] = [ 0.021 0 140n 5n 5n 1u 2u ]
  tran 0.02n 330n
  let clk_low = integ((v(clk) lt $half)*(time gt 150n)*(time lt 300n))
  let q_high = integ((v(q) gt $half)*(time gt 150n)*(time lt 300n))
  let fall_ns = (q_high[length(q_high)-1] - clk_low[length(clk_low)-1])*1e9
  let q_before = vecmin(v(q) + 10*((time lt 190n) + (time gt 200n)))
  if q_before < $half
    let fall_ns = 999
  end
  set fall = "$&fall_ns"
  destroy all

  echo "resolution at cm $cm V: q rises in $rise ns, falls in $fall ns"
  if $rise > $worst_resolve
    set worst_resolve = "$rise"
  end
  if $fall > $worst_resolve
    set worst_resolve = "$fall"
  end
end

echo "trip_mv = $worst_trip"
echo "kick_mv = $worst_kick"
echo "kick_peak_mv = $worst_peak"
echo "resolve_ns = $worst_resolve"
echo "idle_na = $worst_idle"
.endc

.end
