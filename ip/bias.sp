.subckt bias vbp ibias pd vdd vss

* CONSTANT-GM LOOP
* The loop uses L = 1 devices. At L = 0.15 the drain voltages of xm2 and xm3 follow vdd,
* and DIBL and CLM then moved the current by 63 % between 1.62 and 1.98 V at tt.
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ reference, about 1 uA/um
xm2 vpg ng vr vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ K = 4
xr1 vr vss vss sky130_fd_pr__res_high_po w=5.73 l=51 $ 3.0 kOhm, the width of Rf and Rf_b
xm3 ng vpg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ Vsg 1.20 V at ss_cold

* START-UP
* wake is high only while ng carries less than about a third of its current, and xms then
* injects into ng. The detector watches ng rather than vbp, because vbp has no defined level
* while the replica loop is off.
xpu wake vss wake_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn wake ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms vdd wake ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA LOOP
* xpr is a core PMOS, and xsk sets its current. The amplifier moves vbp until the drain of xpr
* sits at refn, which is Vgs_n of the J_n diode xnb and so the level of the core PMOS drains.
* xrc carries no current at balance and sets the loop gain. A second J_n diode at rep would do
* the same, but its mismatch with xnb would then reach the core current directly.
xm8 refn vpg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about J_n in xnb, L = 0.5 to keep vpg light
xnb refn refn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsk rep ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 3 x reference
xrc rep refn vss sky130_fd_pr__res_high_po w=1.41 l=16.8 $ 3.9 kOhm

* error amplifier
xmt tail ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 3 x reference
xia oa rep tail vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xib vbp refn tail vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xla oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xlb vbp oa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF decoupling

* SLEW BOOST
* The gate networks hang about 30 pF on vbp, which the amplifier alone slews down from vdd in
* about a microsecond. xcd copies a third of the current of xia and xsd sinks a twelfth of the
* tail current, so the diode xdd carries their difference only while xpr is starved, and xbd
* sinks about 90 times that difference from vbp. The boost needs ng, so it is off while the loop
* is down. A starved xpr lets xsk pull rep, and through xrc refn, low enough to turn the
* amplifier off, so xbd also restarts the replica loop.
xcd sd oa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsd sd ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdd sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm bm sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn bm bm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd vbp bm vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* SUPPLY HEADROOM
* Below about 1.4 V the replica loop cannot regulate: xm4 and xla run out of headroom, vbp falls
* to near 0 V and every core inverter conducts straight through (up to 30 mA near 1.3 V). xhp
* copies the headroom that xm4 and xla need at a higher density, so its sink xhn leaves saturation
* first. Until xhm outruns xhk, ok stays low, xpv holds vbp at vdd and xbk keeps the slew boost
* off, so the core carries no current. Release is near 1.49 V over the corners with about 50 mV of
* hysteresis from xhy, clear of the stuck state (up to 1.45 V) and of 1.62 V.
xhp hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 20 uA/um, denser than xla
xhn hd ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ reference current
xhm ok hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ x2
xhk ok ng vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 0.75 x reference, 5 um fingers as in xhn
xhy hy hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs ok nok hy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhl ok vss vss sky130_fd_pr__res_high_po w=0.35 l=960                                    $ 1 MOhm holds ok low while ng is dead
xip nok ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin nok ok vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpv vbp ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbk bm nok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS
xm5 ibias ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ I_ref, 10 uA at tt

* POWER-DOWN
* With pd high, ng and wake are held at vss and the pull-up loses its supply, so the generator
* stays in its zero-current state and wakes through the start-up path. Holding ng alone would
* fight xms (about 0.5 mA). vbp is pulled to vdd so that every PMOS fed from it is off, and
* vpg and ibias are pulled up because their diodes would otherwise pass a current that dies
* away over microseconds, which the trim DAC multiplies by about 60.
xqp run pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn run pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqs wake_supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ least width, in series with the l = 8 pull-up
xqw wake pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ least width, wake holds only its own charge once xqs is off
xqg ng pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ least width, outruns the 20 uA of xm3 while vpg rises
xqv vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ as xpv, which does the same once ok falls
xqa vpg run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42         $ least width; l = 0.5 keeps its leakage at ff_hot out of the zero-current start
xqi ibias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ least width, ibias holds only its gate charge

* ESTIMATED WIRE LOADS
cw1 ng vss 10f
cw2 vpg vss 10f
cw3 vr vss 5f
cw4 wake vss 5f
cw5 vbp vss 10f
cw6 ibias vss 5f
cw7 refn vss 5f
cw8 rep vss 5f
cw9 oa vss 5f
cw10 tail vss 5f
cw11 sd vss 2f
cw12 bm vss 2f
cw13 hd vss 2f
cw14 ok vss 5f
cw15 nok vss 2f
cw16 run vss 2f
cw17 wake_supply vss 1f
.ends
