* Test string testbench

* supplies and the input virtual ground
Vdd vdd 0 {vdd}
Vref vrefsource 0 {vref}
Vmref vrefsource vref 0
Vground vground 0 0.45

* mode inputs with 1 ns edges
Venable enablesource 0 PWL(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0)
Rtesten enablesource test_en 1k
Vnegative negativesource 0 PWL(0 0 4u 0 4.001u {vdd})
Rtestneg negativesource test_neg 1k

* pins, each loaded by Rin into the virtual ground
Vminp pinp inp 0
Vminn pinn inn 0
Rinp pinp vground 200k
Rinn pinn vground 200k
Cpinp pinp 0 50f
Cpinn pinn 0 50f

* probe currents of 1 uA into each pin in turn
Iprobep 0 pinp PWL(0 0 2u 0 2.001u 1u 3u 1u 3.001u 0 5u 0 5.001u 1u 6u 1u 6.001u 0)
Iproben 0 pinn PWL(0 0 3u 0 3.001u 1u 4u 1u 4.001u 0 6u 0 6.001u 1u 7u 1u 7.001u 0)

* customer source, open during the transient and driven in the leakage sweep
Vdrive drive 0 0
Rdrivep drive pinp 1e12
Rdriven drive pinn 1e12

Xdut test_en test_neg inp inn vref vdd 0 teststring

.control
set num_threads=1
save v(inp) v(inn) i(vmref) i(vminp) i(vminn)
tran 2n 8u

* read the loaded taps in each polarity
meas tran vinp_pos find v(inp) at=1.95u
meas tran vinn_pos find v(inn) at=1.95u
meas tran vinp_neg find v(inp) at=4.95u
meas tran vinn_neg find v(inn) at=4.95u
meas tran istring find i(vmref) at=1.95u

* read the pin responses to the probe currents
meas tran vinp_pos_probep find v(inp) at=2.95u
meas tran vinn_pos_probep find v(inn) at=2.95u
meas tran vinp_pos_proben find v(inp) at=3.95u
meas tran vinn_pos_proben find v(inn) at=3.95u
meas tran vinp_neg_probep find v(inp) at=5.95u
meas tran vinn_neg_probep find v(inn) at=5.95u
meas tran vinp_neg_proben find v(inp) at=6.95u
meas tran vinn_neg_proben find v(inn) at=6.95u

* remove the Rin load from each pin impedance
let probe = 1e-6
let rin = 200e3
let zpp_pos = (vinp_pos_probep - vinp_pos) / probe
let znp_pos = (vinn_pos_probep - vinn_pos) / probe
let zpn_pos = (vinp_pos_proben - vinp_pos) / probe
let znn_pos = (vinn_pos_proben - vinn_pos) / probe
let zpp_neg = (vinp_neg_probep - vinp_neg) / probe
let znp_neg = (vinn_neg_probep - vinn_neg) / probe
let zpn_neg = (vinp_neg_proben - vinp_neg) / probe
let znn_neg = (vinn_neg_proben - vinn_neg) / probe
let source_inp_pos = 1 / (1 / zpp_pos - 1 / rin)
let source_inn_pos = 1 / (1 / znn_pos - 1 / rin)
let source_inp_neg = 1 / (1 / zpp_neg - 1 / rin)
let source_inn_neg = 1 / (1 / znn_neg - 1 / rin)
let source_worst = max(max(source_inp_pos, source_inn_pos), max(source_inp_neg, source_inn_neg))
let zdiff_pos = zpp_pos - zpn_pos - znp_pos + znn_pos
let zdiff_neg = zpp_neg - zpn_neg - znp_neg + znn_neg
let source_diff = max(1 / (1 / zdiff_pos - 1 / (2 * rin)), 1 / (1 / zdiff_neg - 1 / (2 * rin)))

* print the figures
let tap_diff_pos_mv = 1000 * (vinp_pos - vinn_pos)
let tap_diff_neg_mv = 1000 * (vinp_neg - vinn_neg)
let tap_cm_mv = 1000 * (vinp_pos + vinn_pos + vinp_neg + vinn_neg) / 4
let inp_pos_mv = 1000 * vinp_pos
let inn_pos_mv = 1000 * vinn_pos
let inp_neg_mv = 1000 * vinp_neg
let inn_neg_mv = 1000 * vinn_neg
let source_ohm = source_worst
let source_diff_ohm = source_diff
let istring_ua = 1e6 * istring
echo "tap_diff_pos_mv = $&tap_diff_pos_mv"
echo "tap_diff_neg_mv = $&tap_diff_neg_mv"
echo "tap_cm_mv = $&tap_cm_mv"
echo "inp_pos_mv = $&inp_pos_mv"
echo "inn_pos_mv = $&inn_pos_mv"
echo "inp_neg_mv = $&inp_neg_mv"
echo "inn_neg_mv = $&inn_neg_mv"
echo "source_ohm = $&source_ohm"
echo "source_diff_ohm = $&source_diff_ohm"
echo "istring_ua = $&istring_ua"

* sweep both pins in normal mode
alter rdrivep = 1
alter rdriven = 1
dc vdrive 0 0.9 0.01
let leak = max(abs(i(vminp)), abs(i(vminn)))
let leak_worst = vecmax(leak)
let ioff_worst = vecmax(abs(i(vmref)))

let ioff_na = 1e9 * ioff_worst
let leak_na = 1e9 * leak_worst
echo "ioff_na = $&ioff_na"
echo "leak_na = $&leak_na"
.endc

.end
