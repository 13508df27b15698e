First integrator input-referred noise, .noise estimate with the second integrator as load
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/summer.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/top/wires.spice
.include $ROOT/benches/load.spice

* static DAC at bit = 1 through the switch estimate, which is noisy
Vdacp dacps 0 0
Vdacn dacns 0 {vref}
Rdacp dacps dacp 1k
Rdacn dacns dacn 1k

.include $ROOT/benches/servo.spice

Xdut inp inn dacp dacn x1p x1n x1p x1n vref ib1 vdd1 0 integrator1

* second integrator as load, the rest of the top level in load.spice
Xint2 x1p x1n x2p x2n x2p x2n vref ib2 vdd2 0 integrator2

.control
set num_threads=1

* operating point against its intended place
op
let error1 = max(abs((v(x1p) + v(x1n))/2 - v(vref)), abs(v(x1p) - v(x1n)))
let error2 = max(abs((v(x2p) + v(x2n))/2 - v(vref)), abs(v(x2p) - v(x2n)))
let operror = max(error1, error2)*1e3
echo "op_error_mv = $&operror"
if operror > 50
  echo "noise: x1 or x2 sits more than 50 mV from its operating point, inoise_uvrms refused"
  quit 1
end

* input-referred noise over the band
noise v(x1p, x1n) vsig dec 50 20 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
setplot noise2
let total = inoise_total*1e6
echo "inoise_uvrms = $&total"

* the leg's own noise, open at its far end so that its gain is one
noise v(leg4) vleg dec 50 20 10k 1000
setplot noise4
let leg = inoise_total*1e6

* Rin and Rdac on both sides are four such legs, whose noise adds as 16kTR
let resistors = 2*leg
echo "inoise_resistors_uvrms = $&resistors"

* 4kTR over the band for the leg's resistance, with the temperature coefficient
let resistance = 0
foreach segment 1 2 3 4
  let resistance = resistance + @r.xrleg{$segment}.rbody[resistance] + @r.xrleg{$segment}.rhead[resistance]
end
let kelvin = $temp + 273.15
let expected = sqrt(4*1.380649e-23*kelvin*resistance*(10e3 - 20))*1e6
echo "noise: one Rin leg of $&resistance Ohm makes $&leg uVrms against $&expected uVrms for 4kTR"
if leg < 0.5*expected
  echo "noise: the poly resistors make too little noise in .noise, inoise_uvrms refused"
  quit 1
end
.endc
.end
