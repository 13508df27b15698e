* First integrator, OTA1 with input and DAC resistors
.subckt integrator1 inp inn dacp dacn otap otan x1p x1n vref ib1 vdd vss

* bias: ib1 sinks 10 uA from this diode
XMb0 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36.20 l=2.00 nf=4 ad=5.249 as=7.873 pd=37.36 ps=56.04 $ LVT keeps ib1 near 0.8 V at slow_cold
XM5 tail ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72.40 l=2.00 nf=8 ad=10.5 as=13.12 pd=74.72 ps=93.4 $ 20 uA tail
XMbn nb ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.05 l=2.00 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68 $ 2.5 uA to each NMOS diode
XMbf nbf ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.05 l=2.00 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
XMnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=4.00 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ for the CMFB tail, which has no room for degeneration
XMnf nbf nbf snf vss sky130_fd_pr__nfet_01v8 w=8.00 l=4.00 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ degenerated like the fixed loads
XRnf snf vss vss sky130_fd_pr__res_high_po w=0.35 l=59.25 $ 60 kOhm

* input pair in its own well at the tail
* each side's first stage drives the opposite output, so vgp to x1p inverts
XM1p dp vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=40.00 l=4.00 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 160 um2 for 1/f noise and offset
XM1n dn vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=40.00 l=4.00 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* first-stage loads, 7.5 uA fixed and 2.5 uA steered by the CMFB
* Their 1/f noise reaches the input as (gm3/gm1)^2, so they are wide and carry
* 0.15 V of source degeneration, which divides their gm by about 3.5.
XM3fp dp nbf sfp vss sky130_fd_pr__nfet_01v8 w=24.00 l=4.00 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XM3fn dn nbf sfn vss sky130_fd_pr__nfet_01v8 w=24.00 l=4.00 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XRfp sfp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.10 $ 20 kOhm
XRfn sfn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.10
XM3cp dp cmc scp vss sky130_fd_pr__nfet_01v8 w=2.00 l=4.00 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3cn dn cmc scn vss sky130_fd_pr__nfet_01v8 w=2.00 l=4.00 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRcp scp vss vss sky130_fd_pr__res_high_po w=0.35 l=59.25 $ 60 kOhm
XRcn scn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.25

* second stage, 20 uA a side
* LVT and weak inversion hold dp and dn low enough for the input pair at fast_hot
XM6n otan dp vss vss sky130_fd_pr__nfet_01v8_lvt w=40.00 l=2.00 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM6p otap dn vss vss sky130_fd_pr__nfet_01v8_lvt w=40.00 l=2.00 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM7n otan ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72.40 l=2.00 nf=8 ad=10.5 as=13.12 pd=74.72 ps=93.4 $ low Vdsat for the upper swing at slow_cold
XM7p otap ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72.40 l=2.00 nf=8 ad=10.5 as=13.12 pd=74.72 ps=93.4

* Miller compensation, bottom plates (c1) on the outputs
XRzn dp zn vss sky130_fd_pr__res_high_po w=0.69 l=17.70 $ 8.9 kOhm, zero at three times the crossover at fast_hot
XCcn zn otan sky130_fd_pr__cap_mim_m3_1 w=22.07 l=22.07 $ 0.99 pF, crossover set at slow_hot
XRzp dn zp vss sky130_fd_pr__res_high_po w=0.69 l=17.70
XCcp zp otap sky130_fd_pr__cap_mim_m3_1 w=22.07 l=22.07

* output common-mode sensing, 1 MOhm in four segments with 100 fF across
XRsp1 x1p sp1 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsp3 sp2 sp3 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsp4 sp3 vcms vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsn1 x1n sn1 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsn4 sn3 vcms vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XCsp vcms x1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn vcms x1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* CMFB amplifier against vref, steering the first-stage loads
XM9 cs nb vss vss sky130_fd_pr__nfet_01v8 w=4.00 l=4.00 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 5 uA tail
XM8a ea vcms cs vss sky130_fd_pr__nfet_01v8_lvt w=1.80 l=1.00 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM8b eb vref cs vss sky130_fd_pr__nfet_01v8_lvt w=1.80 l=1.00 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM10a ea ea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.85 l=1.00 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XM10b eb eb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.85 l=1.00 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XM11 cmc eb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.85 l=1.00 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 $ vref side, so a high output CM lowers cmc
XM12 cmc cmc s12 vss sky130_fd_pr__nfet_01v8 w=2.00 l=4.00 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ degenerated like XM3cp
XR12 s12 vss vss sky130_fd_pr__res_high_po w=0.35 l=59.25

* C1, six 1 pF units a side, bottom plates (c1) on the outputs
XC1p1 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1p2 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1p3 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1p4 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1p5 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1p6 vgp x1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n1 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n2 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n3 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n4 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n5 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1n6 vgn x1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Rin and Rdac, 200 kOhm as four 50 kOhm segments each, 1.41 um wide for matching
XRinp1 inp rinp1 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinp2 rinp1 rinp2 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinp3 rinp2 rinp3 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinp4 rinp3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinn1 inn rinn1 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinn2 rinn1 rinn2 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinn3 rinn2 rinn3 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRinn4 rinn3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacp1 dacp rdacp1 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacp2 rdacp1 rdacp2 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacp3 rdacp2 rdacp3 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacp4 rdacp3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacn1 dacn rdacn1 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacn2 rdacn1 rdacn2 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacn3 rdacn2 rdacn3 vss sky130_fd_pr__res_high_po w=1.41 l=215.56
XRdacn4 rdacn3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=215.56

.ends integrator1
