* Bias testbench

* supply ramp, 10 us from 1 us
Vsupply vdd 0 PWL(0 0 1u 0 11u {vdd})
Vmdd vdd vddbias 0

* board current sink with a knee near 0.3 V and 10 MOhm in parallel
Bsink ibias 0 I = {ibias} * tanh(max(v(ibias), 0) / 0.1)
Rsink ibias 0 10meg

* OTA bias diodes
Vmib1 ib1load ib1 0
Vmib2 ib2load ib2 0
XMload1 ib1load ib1load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=1 nf=2 ad=1.958 as=3.915 pd=14.08 ps=28.16
XMload2 ib2load ib2load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

Xdut ibias ib1 ib2 vddbias 0 bias

.control
set num_threads=1
save v(vdd) v(ibias) i(vmdd) i(vmib1) i(vmib2)
tran 20n 30u

* read the settled currents
meas tran ib1_final find i(vmib1) at=30u
meas tran ib2_final find i(vmib2) at=30u
meas tran idd_final find i(vmdd) at=30u
meas tran ibias_v find v(ibias) at=30u

* time ib1 into a 2 % band after vdd reaches 90 %
meas tran supply_final find v(vdd) at=30u
let supply_high = 0.9 * supply_final
meas tran supply_time when v(vdd)=$&supply_high rise=1
let ib1_error = abs(i(vmib1) / ib1_final - 1)
meas tran settle_time when ib1_error=0.02 cross=last
let settle = max(settle_time - supply_time, 0)

let ib1_ua = 1e6 * ib1_final
let ib2_ua = 1e6 * ib2_final
let idd_ua = 1e6 * idd_final
let settle_us = 1e6 * settle
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "idd_ua = $&idd_ua"
echo "settle_us = $&settle_us"

* step the supply across its range
dc vsupply 1.62 1.98 0.36
let ib1_low = i(vmib1)[0]
let ib1_high = i(vmib1)[1]
let ib2_low = i(vmib2)[0]
let ib2_high = i(vmib2)[1]
let ib1_vdd_pct = 100 * (ib1_high - ib1_low) / ib1_low
let ib2_vdd_pct = 100 * (ib2_high - ib2_low) / ib2_low
let ib1_low_ua = 1e6 * ib1_low
let ib1_high_ua = 1e6 * ib1_high
let ib2_low_ua = 1e6 * ib2_low
let ib2_high_ua = 1e6 * ib2_high
echo "ib1_vdd_pct = $&ib1_vdd_pct"
echo "ib2_vdd_pct = $&ib2_vdd_pct"
echo "ib1_low_ua = $&ib1_low_ua"
echo "ib1_high_ua = $&ib1_high_ua"
echo "ib2_low_ua = $&ib2_low_ua"
echo "ib2_high_ua = $&ib2_high_ua"
.endc

.end
