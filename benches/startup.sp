natdsm start-up from the supply ramp
.include $ROOT/benches/harness.spice
.include $ROOT/benches/breakpoints.spice
.include $ROOT/top/natdsm.spice

Xdut inp inn clk 0 0 vref ibias bit vdd vss natdsm

* Driver at VCMI, ramped with the supply
Vcm cm 0 pwl(0 0 10u {vref/2})
Rsourcep cm inp 1k
Rsourcen cm inn 1k
Cpinp inp 0 2p
Cpinn inn 0 2p
Cbit bit 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 47u 0 20n
wrdata startup.txt v(vdd) v(clk) v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
