.subckt input_start in yf yg vbp vdd vss

* INPUT START-UP
* Rfin low after power-up leaves y low, rfin high leaves it high. Outside a window around the
* operating point of y, a 2.4 mA source or a 1.2 mA sink drives rfin back toward it. Their detector
* NMOS trip at one third and three times J_n, so the window tracks y over corners. The filter is
* short, because a booster that keeps running past the window overshoots rfin.
xpn nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 12 uA into a J_n diode, gate bias of the sink
xnn nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y LOW: SOURCE
xnl dl yf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ dl rises where the NMOS falls to J_n / 3
xpl dl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xil dlb dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjl dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc sc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=58 pd=423 ps=423         $ 2.4 mA, off while the bias is down
xps in dlb sc vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.3 ps=42.3

* Y A LITTLE LOW: SOURCE
* It finishes the last tens of mV, which INV3 alone would take 0.5 us to slew.
xnm dm yg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ dm rises where the NMOS falls to J_n / 2
xpm dm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xim dmb dm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjm dmb dm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcm scm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.5 ps=63.5     $ 0.36 mA
xpsm in dmb scm vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Y HIGH: SINK
xnh dh yf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dh falls where the NMOS reaches 3 J_n
xph dh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xih dhb dh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjh dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns in dhb kc vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
xnc kc nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=106 ps=106      $ 1.2 mA at J_n

* INPUT NETWORK
* The snubber is the lead network of the active loop with rfin open: above its zero the input is
* resistive, so the loop gain stops integrating before the x and y poles add their phase. Moving
* capacitance from xcin into it widened the margin on the extracted core and improved S11 too.
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                             $ 1.0 pF
xrsn in sn vss sky130_fd_pr__res_high_po w=5.73 l=0.5                                        $ 100 Ohm, also keeps the input resistance positive above the band
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5                                         $ 0.76 pF, zero near 2 GHz
.ends input_start
