natdsm test mode at +1/4 and -1/4 full scale
.include $ROOT/benches/harness.spice
.include $ROOT/benches/breakpoints.spice
.include $ROOT/top/natdsm.spice

Xdut inp inn clk test_en test_neg vref ibias bit vdd vss natdsm

* Pins left open by the tester, with pin and probe capacitance
Cpinp inp 0 2p
Cpinn inn 0 2p

* test_en 20 us after the supply reaches 90%, test_neg after the first count
Ven en 0 pwl(0 0 29.2u 0 29.201u {vdd})
Ren en test_en 1k
Vneg neg 0 pwl(0 0 144.2u 0 144.201u {vdd})
Rneg neg test_neg 1k

* Load of the bit pin
Cbit bit 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(test_en) v(test_neg)
tran 1n 260u 0 20n
wrdata testmode.txt v(clk) v(bit) v(test_en) v(test_neg)
.endc
.end
