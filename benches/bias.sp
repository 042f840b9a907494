bias generator: operating point on core-like loads, start-up from the zero-current state, RF-node step

* BIAS AND ITS SUPPLY
* vddb feeds the generator and the ibias load, so idd_bias_ua counts every branch.
xb vbp ibias 0 vddb 0 bias
vddb vddb 0 {vdd}

* IBIAS LOAD
* Diode-connected PMOS standing in for the input of trim_dac.
xpi ibm ibm vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib ibm ibias 0

* CORE SUPPLY AND RF NODE
* rf stands in for the low-impedance signal nodes that the PMOS gates are coupled to.
* It steps by 20 mV at 3 us, after start-up.
vddc vddc 0 {vdd}
vrf rf 0 pwl(0 {vdd/2} 3u {vdd/2} 3.001u {vdd/2+0.02})

* GATE NETWORKS ON VBP
* Ten core-like PMOS gate networks, 7 kOhm to 420 kOhm into 0.1 to 7.5 pF. The last one feeds
* the dummy core PMOS.
xr1 vbp g1 0 sky130_fd_pr__res_high_po w=0.35 l=6.5
xc1 rf g1 sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xr2 vbp g2 0 sky130_fd_pr__res_high_po w=0.35 l=7.2
xc2 rf g2 sky130_fd_pr__cap_mim_m3_1 w=58 l=58
xr3 vbp g3 0 sky130_fd_pr__res_high_po w=0.35 l=13.6
xc3 rf g3 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xr4 vbp g4 0 sky130_fd_pr__res_high_po w=0.35 l=27
xc4 rf g4 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xr5 vbp g5 0 sky130_fd_pr__res_high_po w=0.35 l=46
xc5 rf g5 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr6 vbp g6 0 sky130_fd_pr__res_high_po w=0.35 l=67
xc6 rf g6 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xr7 vbp g7 0 sky130_fd_pr__res_high_po w=0.35 l=91
xc7 rf g7 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xr8 vbp g8 0 sky130_fd_pr__res_high_po w=0.35 l=182
xc8 rf g8 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr9 vbp g9 0 sky130_fd_pr__res_high_po w=0.35 l=420
xc9 rf g9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg vbp gate 0 sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 kOhm
xcg rf gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, bottom plate on the gate

* gates tied to vbp directly
xpg vddc vbp vddc vddc sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08

* DUMMY CORE PMOS
* Its NMOS diode at J_n holds the drain at Vgs_n, as in the core.
xpd drain gate vddc vddc sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
vid drain core 0
xnd core core 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* ZERO-CURRENT STATE
* The supply stays at its corner value from t = 0 and the generator begins with vbp at vdd
* and ng at 0 V, so only the start-up device can take it out of that state.
.ic v(vbp)={vdd} v(xb.ng)=0

.control
set num_threads=1
save v(vbp) @m.xb.xm1.msky130_fd_pr__nfet_01v8[id] @m.xb.xpr.msky130_fd_pr__pfet_01v8[id] i(vib) i(vid) i(vddb)

* OPERATING POINT
op
let iref_ua = @m.xb.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let vbp_v = v(vbp)
let idummy_ua = i(vid) * 1e6
let pmos_density_ua_um = idummy_ua / 100
let ibias_ua = i(vib) * 1e6
let idd_bias_ua = -i(vddb) * 1e6
echo "iref_ua = $&iref_ua"
echo "vbp_v = $&vbp_v"
echo "idummy_ua = $&idummy_ua"
echo "pmos_density_ua_um = $&pmos_density_ua_um"
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"

tran 0.2n 4u 0 1n
let iref = @m.xb.xm1.msky130_fd_pr__nfet_01v8[id]
let ireplica = @m.xb.xpr.msky130_fd_pr__pfet_01v8[id]
let idummy = i(vid)
let window = time lt 2.99e-6
let last = floor(mean(window) * length(time) + 0.5) - 1
let iref_end = iref[last]
let ireplica_end = ireplica[last]
let idummy_end = idummy[last]
let vbp_before = v(vbp)[last]

* START-UP
* bias_start_ns is the last time before 2.99 us at which the reference current or the current
* of the replica PMOS xpr lies more than 5 % from its value at 2.99 us, and pmos_settle_ns the
* same for the dummy PMOS, whose gate network adds its own 100 ns. Both read as the whole
* window when the reference stays below 1 uA, because the zero-current state would otherwise
* count as settled.
let late = (abs(iref - iref_end) gt 0.05 * abs(iref_end)) + (abs(ireplica - ireplica_end) gt 0.05 * abs(ireplica_end))
let late_t = time * window * (late gt 0)
let late_dummy_t = time * window * (abs(idummy - idummy_end) gt 0.05 * abs(idummy_end))
if iref_end < 1e-6
  let bias_start_ns = 3000
  let pmos_settle_ns = 3000
else
  let bias_start_ns = vecmax(late_t) * 1e9
  let pmos_settle_ns = vecmax(late_dummy_t) * 1e9
end
echo "bias_start_ns = $&bias_start_ns"
echo "pmos_settle_ns = $&pmos_settle_ns"

* RF-NODE STEP
* vbp_step_mv is the largest move of vbp after the step, vbp_recover_ns the time until it is
* back within a tenth of that, and vbp_ring_pct its largest swing past the starting value in
* percent of the step.
let after = time ge 3e-6
let dv = (v(vbp) - vbp_before) * after
let dv_high = vecmax(dv)
let dv_low = -vecmin(dv)
if dv_high > dv_low
  let swing = dv
else
  let swing = -dv
end
let vbp_step = vecmax(swing)
let out_t = time * after * (abs(swing) gt 0.1 * vbp_step)
let vbp_step_mv = vbp_step * 1e3
let vbp_recover_ns = (vecmax(out_t) - 3e-6) * 1e9
let vbp_ring_pct = abs(vecmin(swing)) / vbp_step * 100
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_recover_ns = $&vbp_recover_ns"
echo "vbp_ring_pct = $&vbp_ring_pct"
.endc
.end
