* StrongARM comparator with SR latch
.subckt comparator sump sumn clk bit bitb pin vdd vss

* clock buffer, minimum inverters
XMclka_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclka_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclkb_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclkb_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail at Vgs = VDD, wide enough that regeneration is not starved at slow_cold
XMtail tail clkd vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.3 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46

* input pair, gm/ID 18 at 40 uA each, sized for offset
XMin1 drain1 sump tail vss sky130_fd_pr__nfet_01v8_lvt w=6.56 l=0.15 nf=4 ad=0.9512 as=1.427 pd=7.72 ps=11.58
XMin2 drain2 sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=6.56 l=0.15 nf=4 ad=0.9512 as=1.427 pd=7.72 ps=11.58

* cross-coupled pair, NMOS at gm/ID 10 at 40 uA, PMOS at gm/ID 8 at 4 uA
* The PMOS are LVT because a standard PMOS barely conducts near mid-rail at 1.62 V and -40 C.
XMcrossn1 outn outp drain1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMcrossn2 outp outn drain2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMcrossp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.07 l=0.35 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XMcrossp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.07 l=0.35 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* reset switches, minimum width
* The inner nodes are reset as well as the outputs, to avoid memory of the last decision.
XMreset1 outn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset2 outp clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset3 drain1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset4 drain2 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation inverters, minimum
* Two inverters sit between the StrongARM and the latch so that both outputs see the same load
* whatever the latch holds. A NAND input loads its driver differently in each state, which
* would add an offset that depends on the previous bit.
XMisoa1_n seta outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMisoa1_p seta outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMisoa2_n reseta outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMisoa2_p reseta outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMisob1_n setb seta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMisob1_p setb seta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMisob2_n resetb reseta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMisob2_p resetb reseta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NAND SR latch, q set when outn falls, series NMOS at twice minimum
XMnand1_pa q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand1_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand1_na q setb stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand1_nb stack1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand2_pa qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand2_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand2_na qb resetb stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand2_nb stack2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffers, 0.25 ns edges into the 42 fF of DAC switch gates
XMout1_n bit qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMout1_p bit qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
XMout2_n bitb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMout2_p bitb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

* pin buffer for the bit pin, with a matched dummy on q
* The DAC drives and the pin are buffered apart, so the pin's load cannot skew q against qb.
XMpin_n pin qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 ns edges into 50 fF
XMpin_p pin qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdummy_n spare q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdummy_p spare q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire load estimates
Cwclkd clkd vss 3f
Cwtail tail vss 1f
Cwdrain1 drain1 vss 1f
Cwdrain2 drain2 vss 1f
Cwoutn outn vss 1.5f
Cwoutp outp vss 1.5f
Cwq q vss 1f
Cwqb qb vss 1f
Cwbit bit vss 5f
Cwbitb bitb vss 5f
Cwpin pin vss 5f
Cwspare spare vss 1f
Cwsump sump vss 1f
Cwsumn sumn vss 1f
.ends comparator
