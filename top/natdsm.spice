* natdsm top level
.subckt natdsm inp inn clk test_en test_neg vref ibias bit vdd vss

* Bias and test input
Xbias ibias ib1 ib2 vdd vss bias
Xstring test_en test_neg inp inn vref vdd vss teststring

* Loop filter
Xint1 inp inn dacp dacn x1p x1n vref ib1 vdd vss integrator1
Xint2 x1p x1n x2p x2n vref ib2 vdd vss integrator2

* x1 enters the summer crossed, because both integrators invert
Xsum x1n x1p x2p x2n sump sumn vss summer

* Quantizer and feedback
Xcmp sump sumn clk bit bitb vdd vss comparator
Xdac bit bitb dacp dacn vref vdd vss dac

* Wire load estimates between blocks
Cwx1p x1p vss 10f
Cwx1n x1n vss 10f
Cwx2p x2p vss 10f
Cwx2n x2n vss 10f
Cwdacp dacp vss 15f
Cwdacn dacn vss 15f
Cwbit bit vss 10f
Cwbitb bitb vss 10f
Cwib1 ib1 vss 20f
Cwib2 ib2 vss 20f
.ends natdsm
