natdsm supply and reference power in normal operation
.include $ROOT/benches/harness.spice
.include $ROOT/benches/breakpoints.spice
.include $ROOT/top/natdsm.spice

Xdut inp inn clk 0 0 vref ibias bit vdd vss natdsm

* Driver at VCMI through its source resistance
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
save i(vsupply) i(vreference)
tran 1n 50.2u 0 20n
wrdata power.txt i(vsupply) i(vreference)
.endc
.end
