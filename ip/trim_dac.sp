* UNIT CELL AND BINARY GROUPS
.subckt trim_dac_cell1 out dump out_gate dump_gate bias vdd
xsource common bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out out_gate common vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump dump dump_gate common vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load
cw1 common vdd 0.5f
.ends

.subckt trim_dac_cell2 out dump out_gate dump_gate bias vdd
x1 out dump out_gate dump_gate bias vdd trim_dac_cell1
x2 out dump out_gate dump_gate bias vdd trim_dac_cell1
.ends

.subckt trim_dac_cell4 out dump out_gate dump_gate bias vdd
x1 out dump out_gate dump_gate bias vdd trim_dac_cell2
x2 out dump out_gate dump_gate bias vdd trim_dac_cell2
.ends

.subckt trim_dac_cell8 out dump out_gate dump_gate bias vdd
x1 out dump out_gate dump_gate bias vdd trim_dac_cell4
x2 out dump out_gate dump_gate bias vdd trim_dac_cell4
.ends

.subckt trim_dac_cell16 out dump out_gate dump_gate bias vdd
x1 out dump out_gate dump_gate bias vdd trim_dac_cell8
x2 out dump out_gate dump_gate bias vdd trim_dac_cell8
.ends

.subckt trim_dac_cell32 out dump out_gate dump_gate bias vdd
x1 out dump out_gate dump_gate bias vdd trim_dac_cell16
x2 out dump out_gate dump_gate bias vdd trim_dac_cell16
.ends

.subckt trim_dac d0 d1 d2 d3 d4 d5 ibias iout vdd vss

* REFERENCE AND UNIT RATIO
* The width of xref alone sets the ratio of the unit current to ibias, which
* is 0.92 at tt, 0.87 at ss_cold and 0.95 at ff_hot with w = 2.1.
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78

* BINARY SOURCES
xbit0 iout vss inverse0 d0 ibias vdd trim_dac_cell1
xbit1 iout vss inverse1 d1 ibias vdd trim_dac_cell2
xbit2 iout vss inverse2 d2 ibias vdd trim_dac_cell4
xbit3 iout vss inverse3 d3 ibias vdd trim_dac_cell8
xbit4 iout vss inverse4 d4 ibias vdd trim_dac_cell16
xbit5 iout vss inverse5 d5 ibias vdd trim_dac_cell32

* SWITCH DRIVE
xinvp0 inverse0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn0 inverse0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp1 inverse1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn1 inverse1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp2 inverse2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn2 inverse2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp3 inverse3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn3 inverse3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp4 inverse4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn4 inverse4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp5 inverse5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn5 inverse5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SINK OF 32 UNITS
* The copy runs through an always-on switch so that its drain sits where the
* binary sources sit, which keeps the sink at 32 units.
xcopy1 copy ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy2 copy ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyswitch sink_gate vss copy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsinkref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The sink is sixteen copies of the reference device, because the corner
* shifts of the models follow the total width and one wide device would not
* track it.
xsink0 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink5 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink6 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink7 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink8 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink9 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink10 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink11 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink12 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink13 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink14 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink15 iout sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DECOUPLING
* Both mirror gates are held by MIM so that the noise of the references and of
* the bias generator is filtered far below the band instead of being multiplied
* by the mirror ratios.
xcbias vdd ibias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsink sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ESTIMATED WIRE LOADS
cw1 iout vss 5f
cw2 ibias vss 5f
cw3 sink_gate vss 2f

.ends
