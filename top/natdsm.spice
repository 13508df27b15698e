* natdsm top level
.include wires.spice
.subckt natdsm inp inn clk test_en test_neg vref ibias bit vdd vss

* Bias and test input
Xbias ibias ib1 ib2 vdd vss bias
Xstring test_en test_neg inp inn vref vdd vss teststring

* Loop filter, each OTA's outputs joined to its feedback side here
Xint1 inp inn dacp dacn x1p x1n x1p x1n vref ib1 vdd vss integrator1
Xint2 x1p x1n x2p x2n x2p x2n vref ib2 vdd vss integrator2

* x1 enters the summer crossed, because both integrators invert
Xsum x1n x1p x2p x2n sump sumn vss summer

* Quantizer and feedback, the DAC driven apart from the bit pin
Xcmp sump sumn clk drive driveb bit vdd vss comparator
Xdac drive driveb dacp dacn vref vdd vss dac

* Wire load estimates between blocks
Xwires x1p x1n x2p x2n dacp dacn drive driveb ib1 ib2 vss wires
.ends natdsm
