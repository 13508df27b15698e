DAC switch testbench

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vss vss 0 0
Vcmi vcmi 0 {vref/2}

* bit pattern, toggling every 390.625 ns clock period, through 50 Ohm
Vpattern pattern 0 pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
Rpattern pattern patternin 50

* drivers like the comparator output buffers
XMdrva_n bitpre patternin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdrva_p bitpre patternin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdrvb_n bit bitpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdrvb_p bit bitpre vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
XMdrvc_n bitb patternin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdrvc_p bitb patternin vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

XDUT bit bitb dacp dacn vref vdd vss dac

* Rdac of the first integrator, to its virtual ground
Rloadp dacp loadp 200k
Vloadp loadp vcmi 0
Rloadn dacn loadn 200k
Vloadn loadn vcmi 0

* The switch drops are about 1 mV on 0.9 V, finer than the default tolerance.
.option reltol=1e-6

.control
set num_threads=1
save v(bit) v(bitb) v(dacp) v(dacn) v(vdd) v(vref) i(vref) i(vloadp) i(vloadn)
tran 0.1n 3.3u

* levels from the supplies
meas tran vddlevel find v(vdd) at=10n
meas tran vreflevel find v(vref) at=10n
let bithalf = vddlevel / 2
let dachalf = vreflevel / 2

* on-resistance, settled, bit = 1 at 1.8 us and bit = 0 at 2.2 us
meas tran vlowp find v(dacp) at=1.8u
meas tran ilowp find i(vloadp) at=1.8u
meas tran vhighn find v(dacn) at=1.8u
meas tran ihighn find i(vloadn) at=1.8u
meas tran vhighp find v(dacp) at=2.2u
meas tran ihighp find i(vloadp) at=2.2u
meas tran vlown find v(dacn) at=2.2u
meas tran ilown find i(vloadn) at=2.2u
let ronhighp = (vreflevel - vhighp) / ihighp
let ronhighn = (vreflevel - vhighn) / ihighn
let ronlowp = vlowp / (-ilowp)
let ronlown = vlown / (-ilown)
let ron_high_ohm = ronhighp
if ronhighn gt ron_high_ohm
  let ron_high_ohm = ronhighn
end
let ron_low_ohm = ronlowp
if ronlown gt ron_low_ohm
  let ron_low_ohm = ronlown
end

* delay from bit and bitb to the DAC outputs, both edges
meas tran delaypfall trig v(bit) val=$&bithalf rise=2 targ v(dacp) val=$&dachalf fall=2
meas tran delayprise trig v(bit) val=$&bithalf fall=2 targ v(dacp) val=$&dachalf rise=2
meas tran delaynrise trig v(bitb) val=$&bithalf fall=2 targ v(dacn) val=$&dachalf rise=2
meas tran delaynfall trig v(bitb) val=$&bithalf rise=2 targ v(dacn) val=$&dachalf fall=2
compose delays values delaypfall delayprise delaynrise delaynfall
let delay_ns = 1e9 * vecmax(delays)

* reference current over two whole bit periods
meas tran irefavg avg i(vref) from=881.25n to=2443.75n
let iref_ua = -1e6 * irefavg

echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_high_p_ohm = $&ronhighp"
echo "ron_high_n_ohm = $&ronhighn"
echo "ron_low_p_ohm = $&ronlowp"
echo "ron_low_n_ohm = $&ronlown"
echo "delay_ns = $&delay_ns"
echo "iref_ua = $&iref_ua"
.endc

.end
