* CIFF summer
.subckt summer x1p x1n x2p x2n sump sumn vss

* Ra = 434k from x1 and Rb = 370k from x2 give a1/a2 = Rb/Ra = 0.85, the loop sweep's choice
* Ra||Rb = 200k keeps the sum pole with the comparator input near 5 ns, a third of its 15 ns budget
* each leg is four res_high_po strips so that their strip capacitance is spread along it
XRa1p x1p ra1p vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa2p ra1p ra2p vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa3p ra2p ra3p vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa4p ra3p sump vss sky130_fd_pr__res_high_po w=0.35 l=108
XRb1p x2p rb1p vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb2p rb1p rb2p vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb3p rb2p rb3p vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb4p rb3p sump vss sky130_fd_pr__res_high_po w=0.35 l=92

XRa1n x1n ra1n vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa2n ra1n ra2n vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa3n ra2n ra3n vss sky130_fd_pr__res_high_po w=0.35 l=108
XRa4n ra3n sumn vss sky130_fd_pr__res_high_po w=0.35 l=108
XRb1n x2n rb1n vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb2n rb1n rb2n vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb3n rb2n rb3n vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb4n rb3n sumn vss sky130_fd_pr__res_high_po w=0.35 l=92

* wire load estimate at the sum nodes
Cwsump sump vss 3f
Cwsumn sumn vss 3f
.ends summer
