* Small extraction with unequal copies, a flipped copy, dummies and wiring
.subckt amp inp inn outp outn tail vdd vss
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=1
X1 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=1
X2 tail inp outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.1 as=0.6 ps=4.2 w=2 l=1
X3 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=1
X4 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=1
X5 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.1 as=0.6 ps=4.2 w=2 l=1
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0.58 ps=4.58 w=2 l=1
X8 outp outn vss sky130_fd_pr__res_high_po w=0.35 l=10
X9 outp vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 outp vss 60f
C1 outn vss 62f
C2 inp vss 2.0f
C3 inn vss 3.5f
C4 outp tail 4f
C5 outn tail 4f
C6 inp outn 0.5f
.ends amp
