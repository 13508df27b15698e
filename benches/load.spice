* Loop and noise bench supplies and top-level load
* Needs the summer, comparator and wires subcircuits.

* supplies, reference and bias sinks
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vref vref 0 {vref}
Ib1 ib1 0 {ibias}
Ib2 ib2 0 {ibias/4}

* crossed summer, comparator in evaluation, wires
Xsum x1n x1p x2p x2n sump sumn 0 summer
Vdd3 vdd3 0 {vdd}
Vclock clk 0 {vdd}
Xcmp sump sumn clk drive driveb pin vdd3 0 comparator
Cpin pin 0 50f
Xwires x1p x1n x2p x2n dacp dacn drive driveb ib1 ib2 0 wires

* A decided comparator, because the symmetric operating point leaves it metastable
.nodeset v(xcmp.outn)=0
