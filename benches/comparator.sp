StrongARM comparator testbench

* supplies
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vss vss 0 0
Vcmi vcmi 0 {vref/2}

* 2.56 MHz clock, 1 ns edges, through 50 Ohm
Vclock clocksrc 0 pulse(0 {vdd} 100n 1n 1n 194.3125n 390.625n)
Rclock clocksrc clk 50

* half the differential input, one value a period, changed 98 ns before each rising edge
* decisions at 10, -10, 10, -1, 1, -0.1, 0.1, -1, 1, 1, 1, -300, 300, -10 mV
Vhalf half 0 dc 0 ac 1 pwl(0n 5m 392.969n 5m 393.969n -5m 783.594n -5m 784.594n 5m
+ 1174.22n 5m 1175.22n -0.5m 1564.84n -0.5m 1565.84n 0.5m 1955.47n 0.5m 1956.47n -0.05m
+ 2346.09n -0.05m 2347.09n 0.05m 2736.72n 0.05m 2737.72n -0.5m 3127.34n -0.5m 3128.34n 0.5m
+ 3517.97n 0.5m 3518.97n 0.5m 3908.59n 0.5m 3909.59n 0.5m 4299.22n 0.5m 4300.22n -150m
+ 4689.84n -150m 4690.84n 150m 5080.47n 150m 5081.47n -5m)
Bsrcp srcp 0 v = {vref} + v(half)
Bsrcn srcn 0 v = {vref} - v(half)

* summer Thevenin equivalent, probed at the comparator pins
Rsump srcp sumpx 200k
Csump sumpx 0 20f
Vprobep sumpx sump 0
Rsumn srcn sumnx 200k
Csumn sumnx 0 20f
Vproben sumnx sumn 0

XDUT sump sumn clk bit bitb pin vddc vss comparator
Cpin pin 0 50f

* DAC and its Rdac loads
XDAC bit bitb dacp dacn vref vdd vss dac
Rdacp dacp vcmi 200k
Rdacn dacn vcmi 200k

* start the SR latch in a defined state, and the StrongARM decided where the clock is held high
.nodeset v(xdut.q)=0 v(xdut.outn)=0

* The 0.1 mV steps need node voltages far finer than the default 0.9 mV tolerance at 0.9 V.
.option reltol=1e-6

.control
set num_threads=1
save v(clk) v(bit) v(sump) v(sumn) v(srcp) v(srcn) v(vddc) i(vddc) i(vprobep)

* input capacitance per side in the reset phase, differential drive
op
ac lin 1 1meg 1meg
let admittance = i(vprobep) / v(sump)
let cin = 1e15 * imag(admittance) / (2 * pi * 1e6)
let cin_ff = real(cin)
echo "cin_ff = $&cin_ff"

tran 0.1n 5.6u

meas tran vddlevel find v(vddc) at=10n
let logichalf = vddlevel / 2
let period = 390.625n
compose sequence values 10 (-10) 10 (-1) 1 (-0.1) 0.1 (-1) 1 1 1 (-300) 300 (-10)
let steps = length(sequence)
let delays = vector(steps) * 0

* decision and delay of every step
let sign_errors = 0
let k = 0
while k lt steps
  let tedge = 100.5n + k * period
  let tfrom = tedge - 3n
  let tcheck = tedge + period / 2 - 5n
  meas tran bitlevel find v(bit) at=$&tcheck
  let wanted = sequence[k] gt 0
  let got = bitlevel gt logichalf
  if wanted ne got
    let sign_errors = sign_errors + 1
  end
  let toggles = 0
  if k gt 0
    let toggles = sequence[k] * sequence[k - 1] lt 0
  end
  if toggles
    let tbit = 0
    meas tran tclock when v(clk)=$&logichalf rise=1 from=$&tfrom
    meas tran tbit when v(bit)=$&logichalf cross=1 from=$&tfrom to=$&tcheck
    let delays[k] = tbit - tclock
  end
  let k = k + 1
end

* delay against overdrive
compose tenmv values delays[1] delays[2] delays[13]
compose onemv values delays[3] delays[4] delays[7] delays[8]
compose tenthmv values delays[5] delays[6]
compose largest values delays[11] delays[12]
let delay_ns = 1e9 * vecmax(onemv)
let delay_10mv_ns = 1e9 * vecmax(tenmv)
let delay_100uv_ns = 1e9 * vecmax(tenthmv)
let delay_300mv_ns = 1e9 * vecmax(largest)
let tau_regen_ps = 1e12 * (mean(tenthmv) - (delays[1] + delays[2]) / 2) / ln(100)
let tau_low_ps = 1e12 * (mean(tenthmv) - (delays[3] + delays[4]) / 2) / ln(10)
let tau_high_ps = 1e12 * ((delays[3] + delays[4]) / 2 - (delays[1] + delays[2]) / 2) / ln(10)

* kickback over steps 9 and 10, where the input is held
let tkick = 100.5n + 9 * period
let tnext = tkick + period
let thalf = tkick + period / 2
let tresidual = tnext - 1n
let deviationp = abs(v(sump) - v(srcp))
let deviationn = abs(v(sumn) - v(srcn))
let deviationd = abs(v(sump) - v(sumn) - v(srcp) + v(srcn))
meas tran kickp max deviationp from=$&tkick to=$&tnext
meas tran kickn max deviationn from=$&tkick to=$&tnext
meas tran kickd max deviationd from=$&tkick to=$&tnext
meas tran residualp find deviationp at=$&tresidual
meas tran residualn find deviationn at=$&tresidual
meas tran residuald find deviationd at=$&tresidual
compose kicks values kickp kickn
compose residuals values residualp residualn
let kickback_mv = 1e3 * vecmax(residuals)
let kickback_diff_uv = 1e6 * residuald
let kickback_peak_mv = 1e3 * vecmax(kicks)
let kickback_diff_peak_mv = 1e3 * kickd

* differential settling to 10 uV after the rising and the falling edge
let settleone = thalf - 3n
let settletwo = tnext - 3n
meas tran settlerise when deviationd=10u fall=last from=$&tkick to=$&settleone
meas tran settlefall when deviationd=10u fall=last from=$&thalf to=$&settletwo
compose settles values settlerise-tkick settlefall-thalf
let kickback_settle_ns = 1e9 * vecmax(settles)

* supply current over 13 whole periods
let tstart = 100.5n
let tstop = tstart + 13 * period
meas tran iddavg avg i(vddc) from=$&tstart to=$&tstop
let idd_ua = -1e6 * iddavg

echo "delay_ns = $&delay_ns"
echo "delay_10mv_ns = $&delay_10mv_ns"
echo "delay_100uv_ns = $&delay_100uv_ns"
echo "delay_300mv_ns = $&delay_300mv_ns"
echo "tau_regen_ps = $&tau_regen_ps"
echo "tau_low_ps = $&tau_low_ps"
echo "tau_high_ps = $&tau_high_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_uv = $&kickback_diff_uv"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "kickback_diff_peak_mv = $&kickback_diff_peak_mv"
echo "kickback_settle_ns = $&kickback_settle_ns"
echo "idd_ua = $&idd_ua"
echo "sign_errors = $&sign_errors"

* input capacitance per side in the evaluation phase, after a positive decision
alter vclock dc = $&vddlevel
alter vhalf dc = 5m
op
ac lin 1 1meg 1meg
let admittance = i(vprobep) / v(sump)
let cin = 1e15 * imag(admittance) / (2 * pi * 1e6)
let cin_eval_ff = real(cin)
echo "cin_eval_ff = $&cin_eval_ff"
.endc

.end
