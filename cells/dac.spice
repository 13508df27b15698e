* NRZ feedback DAC switches
.subckt dac bit bitb dacp dacn vref vdd vss
* vdd is not used inside, because the gates are driven by the comparator's buffers.

* dacp, low when bit is high, each switch near 1 kOhm at its worst corner
* The high switch sits in an n-well on VREF, so its gate at VDD turns it off hard.
XMhighp dacp bit vref vref sky130_fd_pr__pfet_01v8_lvt w=18.00 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMlowp dacp bit vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* dacn, high when bit is high
XMhighn dacn bitb vref vref sky130_fd_pr__pfet_01v8_lvt w=18.00 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMlown dacn bitb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wire load estimates
Cwdacp dacp vss 5f
Cwdacn dacn vss 5f
Cwbit bit vss 2f
Cwbitb bitb vss 2f
.ends dac
