.subckt comparator inp inn clk q pd vdd vss

* INPUT FILTERS
* The kickback charge lands on two equal capacitors and not on the unequal
* source impedances of rfout and rep. The preamplifier's gate is most of the
* capacitance, so 2.2 kOhm keeps the corner near 30 MHz and a 21 mV step
* settles to well within 1 mV before the next strobe.
xr1 inp gate_p vss sky130_fd_pr__res_high_po w=0.69 l=3.5                    $ 2.2 kOhm
xr2 inn gate_n vss sky130_fd_pr__res_high_po w=0.69 l=3.5
xc1 gate_p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                      $ 0.5 pF beside 1.8 pF of gate
xc2 gate_n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* PREAMPLIFIER
* It sets the offset, since the StrongARM alone has 3.7 mV of sigma. It is not
* clocked because it must have settled before the strobe, and clk is the only
* timing that reaches the block, so it draws 42 uA at tt even when idle.
xm31 pre_n gate_p ptail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38   $ 500 um2 for 0.35 mV of pair sigma; lvt leaves the tail its headroom at 0.6 V and ss_cold
xm32 pre_p gate_n ptail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xr3 vdd pre_n vss sky130_fd_pr__res_high_po w=0.69 l=105                     $ 50 kOhm drops 0.93 V at 19 uA for a gain of 17 to 18
xr4 vdd pre_p vss sky130_fd_pr__res_high_po w=0.69 l=105

* PREAMPLIFIER BIAS
* The load drop is a resistor ratio times vdd - Vgs, so the gain holds over
* the corners.
xr5 bias_supply pbias vss sky130_fd_pr__res_high_po w=0.35 l=230             $ 230 kOhm, 4.9 uA at tt
xm33 pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm30 ptail pbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ eight times the reference

* INPUT PAIR AND TAIL
* The pair sits at the preamplifier's output, 0.83 to 0.96 V over the corners.
xm1 mid_p pre_p tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.55 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm2 mid_n pre_n tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.55 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xm0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* CROSS-COUPLED LATCH
xm3 out_p out_n mid_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out_n out_p mid_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRECHARGE
xm7 out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 mid_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10 mid_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTERS
xm11 set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm12 set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm13 reset out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm14 reset out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR SR LATCH
* The inverters isolate it, so out_p and out_n see equal loads whatever state it
* holds. A latch loading them directly gave a state-dependent trip point.
xm15 q reset stack_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 stack_q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm17 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm19 qb set stack_qb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm20 stack_qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm22 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
* The preamplifier's bias comes from vdd and not from vbp, so it has its own switch.
xm34 bias_supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ about 0.6 kOhm on, 3 mV beside xr5 at 4.9 uA
xm35 pbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ least width, pbias carries only its own charge once xm34 is off

* ESTIMATED WIRE LOADS
cw1 mid_p vss 1f
cw2 mid_n vss 1f
cw3 out_p vss 2f
cw4 out_n vss 2f
cw5 tail vss 1f
cw10 pre_p vss 2f
cw11 pre_n vss 2f
cw12 ptail vss 1f
cw13 pbias vss 1f
cw6 set vss 1f
cw7 reset vss 1f
cw8 q vss 2f
cw9 qb vss 2f
cw14 bias_supply vss 1f

.ends
