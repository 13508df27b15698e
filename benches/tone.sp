natdsm gain at 10 kHz, -6 dBFS
.include $ROOT/benches/harness.spice
.include $ROOT/benches/breakpoints.spice
.include $ROOT/top/natdsm.spice

Xdut inp inn clk 0 0 vref ibias bit vdd vss natdsm

* Differential 10 kHz sine of 0.45 V about VCMI, two cycles from clock 40
.param start=15.625u amplitude=0.225
Vcm cm 0 pwl(0 0 10u {vref/2})
Esinep drivep cm sine 0 1
Esinen driven cm sine 0 -1
Vsine sine 0 sin(0 {amplitude} 10k {start})
Rsourcep drivep inp 1k
Rsourcen driven inn 1k
Cpinp inp 0 2p
Cpinn inn 0 2p
Cbit bit 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit)
tran 1n 217u 0 20n
wrdata tone.txt v(clk) v(bit)
.endc
.end
