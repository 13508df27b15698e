* Bias current mirrors
.subckt bias ibias ib1 ib2 vdd vss

* PMOS input diode and its copy, 10 uA each at gm/ID 8
* LVT holds the ibias pin at 0.77 V at slow_cold, so a board sink with 0.3 V of compliance has room.
XMinput ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.12 l=4 nf=4 ad=4.802 as=7.204 pd=34.28 ps=51.42
XMcopy ngate ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.12 l=4 nf=4 ad=4.802 as=7.204 pd=34.28 ps=51.42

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
