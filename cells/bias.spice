* Bias current mirrors
.subckt bias ibias ib1 ib2 vdd vss

* PMOS input diode and its copy, 10 uA each at gm/ID 8
XMinput ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20.96 l=4 nf=4 ad=3.039 as=4.559 pd=22.12 ps=33.18
XMcopy ngate ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20.96 l=4 nf=4 ad=3.039 as=4.559 pd=22.12 ps=33.18

* NMOS diode, four 2.5 uA units at gm/ID 8, long for output resistance
XMdiodea ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMdiodeb ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMdiodec ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMdioded ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* ib1, four units
XMib1a ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMib1b ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMib1c ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
XMib1d ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* ib2, one unit
XMib2 ib2 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=4 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* wire load estimates
Cwibias ibias vss 5f
Cwngate ngate vss 5f
Cwib1 ib1 vss 10f
Cwib2 ib2 vss 10f
.ends bias
