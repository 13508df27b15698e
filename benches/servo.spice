* Input servo of the noise benches
* The static DAC draws 2.25 uA from one virtual ground and pushes it into the
* other. An ideal servo in the bench, from x2 through a 0.016 Hz low-pass to
* the input pins, cancels it and holds both integrators at their operating
* point. Its gain is only 1e-3, because the servo also carries x2's own noise
* back to the input, and that must stay far below the first integrator's.
* The servo path and the source resistors are noiseless. Vsig is the noise input.
Vsig sig 0 dc 0 ac 1
Ex2 x2d 0 x2p x2n 1
Rlow x2d low 1Meg noisy=0
Clow low 0 10u
Eservo total sig low 0 -1m
Ecm mid 0 vref 0 0.5
Ep inps mid total 0 0.5
En inns mid total 0 -0.5
Vbalancep inpb inps {vref/2}
Vbalancen inns innb {vref/2}
Rsp inpb inpa 1k noisy=0
Rsn innb inna 1k noisy=0

* ammeters at the input pins
Vminp inpa inp 0
Vminn inna inn 0

* One Rin leg alone, four kit segments as drawn, to show that the poly makes its
* thermal noise in .noise without naming a device inside the drawn cell
Vleg leg0 0 dc {vref/2} ac 1
XRleg1 leg0 leg1 0 sky130_fd_pr__res_high_po w=1.41 l=215.56
XRleg2 leg1 leg2 0 sky130_fd_pr__res_high_po w=1.41 l=215.56
XRleg3 leg2 leg3 0 sky130_fd_pr__res_high_po w=1.41 l=215.56
XRleg4 leg3 leg4 0 sky130_fd_pr__res_high_po w=1.41 l=215.56
