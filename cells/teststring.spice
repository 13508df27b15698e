* Test-mode tap string
.subckt teststring test_en test_neg inp inn vref vdd vss

* string of eight 2.5 kOhm units from vref
XR8 vref s7 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR7 s7 s6 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR6 s6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR5 tap5 s4 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR4 s4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR3 tap3 s2 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR2 s2 s1 vss sky130_fd_pr__res_high_po w=1.41 l=9.64
XR1 s1 foot vss sky130_fd_pr__res_high_po w=1.41 l=9.64

* string enable, 52 ohm at slow_cold, 0.26 % of the string
XMen foot enable vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* tap switches
* Each is 260 ohm at the 5/8 tap at slow_cold. L = 0.3 keeps the off leakage at fast_hot
* under 1 nA a pin (0.70 nA in the teststring bench) with a pin at 0 V and the tap at vref.
XMposp inp selpos tap5 vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMposn inn selpos tap3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMnegp inp selneg tap3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMnegn inn selneg tap5 vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* control inverters, minimum size
XMinvenn enableb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvenp enableb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbufenn enable enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbufenp enable enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvnegn negb test_neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvnegp negb test_neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select pos = NOR(enableb, test_neg), minimum size
XMnorposa selpos enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnorposb selpos test_neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnorposc norpos enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnorposd selpos test_neg norpos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select neg = NOR(enableb, negb), minimum size
XMnornega selneg enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnornegb selneg negb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnornegc norneg enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnornegd selneg negb norneg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates
Cwtap5 tap5 vss 5f
Cwtap3 tap3 vss 5f
Cwinp inp vss 10f
Cwinn inn vss 10f
Cwselpos selpos vss 3f
Cwselneg selneg vss 3f
Cwenable enable vss 3f
Cwenableb enableb vss 2f
Cwnegb negb vss 2f
.ends teststring
