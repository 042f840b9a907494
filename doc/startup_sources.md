# Start-up with other sources and couplings

The start-up boosters close a loop through the input port, so their settling and their stability
depend on the source and on the coupling. We ran the startup testbench once outside CI with the
source resistor and the couplings changed, at the three corners, on the schematic with estimated
wire loads. Each run is the startup deck of that time, which held the three cases as three copies
of the circuit in one deck (since split into `benches/startup_ramp.sp`, `startup_held.sp` and
`startup_stuck.sp`), at a 50 ps maximum step, with only these values changed in the copy that was
simulated:

- 25 Ohm source: `rsr1`, `rsh1` and `rss1` at 25 Ohm, couplings at 300 pF.
- 100 Ohm source: the same resistors at 100 Ohm, couplings at 300 pF.
- 1 nF couplings: the six couplings `cbr1` to `cbs2` at 1 nF, source and load at 50 Ohm.

Settling is that of rfout - rep within 2 mV, from the end of the supply ramp (ramp) or from
t = 0 (held, stuck), and the settle figure is the larger of ramp and held, as in the `startup` row.
A switch count is the number of on and off transitions of the worst booster in that case. The run
ends 1.3 us after the ramp and 2.3 us after the start of the held and stuck cases, so a
case that has not settled by then reads 1300 or 2300 ns.

| source and couplings | corner | settle, ramp and held (ns) | settle, rfin at vdd (ns) | switches, ramp | switches, held | switches, rfin at vdd |
|---|---|---|---|---|---|---|
| 25 Ohm source, 300 pF couplings | tt | 501 | 561 | 2 | 2 | 2 |
| 25 Ohm source, 300 pF couplings | ss_cold | 859 | 741 | 2 | 2 | 2 |
| 25 Ohm source, 300 pF couplings | ff_hot | 325 | 563 | 2 | 2 | 2 |
| 100 Ohm source, 300 pF couplings | tt | 577 | 611 | 2 | 2 | 2 |
| 100 Ohm source, 300 pF couplings | ss_cold | 942 | 748 | 2 | 2 | 2 |
| 100 Ohm source, 300 pF couplings | ff_hot | 459 | 630 | 2 | 2 | 2 |
| 50 Ohm source, 1 nF couplings | tt | 1529 | 1303 | 2 | 2 | 4 |
| 50 Ohm source, 1 nF couplings | ss_cold | 2300 | 1845 | 2 | 2 | 4 |
| 50 Ohm source, 1 nF couplings | ff_hot | 1307 | 1561 | 2 | 2 | 4 |

For comparison, the same testbench with a 50 Ohm source and 300 pF couplings gives 522, 887 and
357 ns (settle) and 575, 744 and 582 ns (rfin at vdd) at tt, ss_cold and ff_hot, with 2 transitions
of every booster in every case.

Sources of 25 and 100 Ohm leave the boosters as they are at 50 Ohm: every booster turns on once and
off once, and start-up settles within 1 us at every corner, the slowest being 942 ns at ss_cold
with 100 Ohm, which is the slower source at every corner.

With 1 nF couplings no case rings, but start-up misses 1 us at every corner. The boosters deliver
1 to 2 mA, so charging 0.8 V onto the input coupling alone takes 400 to 800 ns.
With rfin started at vdd the count is 4 at
every corner. At ss_cold the waveform shows the sink turning on twice, about 150 ns apart, a slow
second pulse while the larger coupling discharges and not a limit cycle. The datasheet must state 300 pF as the largest
coupling for which start-up is specified, as DR5 asks for calibration.

The supply dip case (then `benches/startup_dip.sp`, now the end of `benches/startup_ramp.sp`) was
not run with these sources.
