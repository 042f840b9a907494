sloop-front model: output offset and comparator preamplifier output of one mismatch sample at code 100000
.option num_threads=1
* The operating point of some samples at ss_cold falls back to an unsettled transient one, so a
* transient of 1 us follows it and the offset is read at its end and 100 ns before.
.option klu method=gear
.param MC_MM_SWITCH=1

vdd vdd 0 {vdd}
xdut rfin rfout 0 0 0 0 0 vdd 0 cmp 0 0 vdd 0 sloop_front

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.rep) v(xdut.xcmp.pre_p) v(xdut.xcmp.pre_n)
tran 2n 1u 0 10n
let offset = v(rfout) - v(xdut.rep)
let preamp = v(xdut.xcmp.pre_p) - v(xdut.xcmp.pre_n)
wrdata mismatch.txt offset preamp
.endc
.end
