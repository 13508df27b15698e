First integrator input-referred noise, .noise estimate with the second integrator as load

* supplies, reference and bias sinks
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vref vref 0 {vref}
Ib1 ib1 0 {ibias}
Ib2 ib2 0 {ibias/4}

* static DAC at bit = 1 through the switch estimate, which is noisy
Vdacp dacps 0 0
Vdacn dacns 0 {vref}
Rdacp dacps dacp 1k
Rdacn dacns dacn 1k

* The static DAC draws 2.25 uA from one virtual ground and pushes it into the
* other. An ideal servo in the bench, from x2 through a 0.016 Hz low-pass to
* the input pins, cancels it and holds both integrators at their operating
* point. Its gain is only 1e-3, because the servo also carries x2's own noise
* back to the input, and that must stay far below the first integrator's.
* The servo path and the source resistors are noiseless.
Vsig sig 0 dc 0 ac 1
Ex2 x2d 0 x2p x2n 1
Rlow x2d low 1Meg noisy=0
Clow low 0 10u
Eservo total sig low 0 -1m
Ecm mid 0 vref 0 0.5
Ep inps mid total 0 0.5
En inns mid total 0 -0.5
Vbalancep inpb inps {vref/2}
Vbalancen inns innb {vref/2}
Rsp inpb inp 1k noisy=0
Rsn innb inn 1k noisy=0

Xdut inp inn dacp dacn x1p x1n vref ib1 vdd1 0 integrator1

* load: second integrator, summer and comparator input estimate
Xint2 x1p x1n x2p x2n vref ib2 vdd2 0 integrator2
Xsum x1p x1n x2p x2n sump sumn 0 summer
Ccmpp sump 0 20f
Ccmpn sumn 0 20f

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

* input-referred noise over the band, with each device's share kept
noise v(x1p, x1n) vsig dec 50 20 10k 1000
setplot noise2
let total = inoise_total*1e6
echo "inoise_uvrms = $&total"

* Rin and Rdac of the first integrator, both poly segments of each
let share = 0
foreach name rinp rinn rdacp rdacn
  foreach segment 1 2 3 4
    foreach part rbody rhead
      let share = share + inoise_total_r.xdut.x{$name}{$segment}.{$part}^2
    end
  end
end
let resistors = sqrt(share)*1e6
echo "inoise_resistors_uvrms = $&resistors"

* 16kTR over the band for the simulated resistance, to show the poly noise is there
let resistance = 0
foreach segment 1 2 3 4
  let resistance = resistance + @r.xdut.xrinp{$segment}.rbody[resistance] + @r.xdut.xrinp{$segment}.rhead[resistance]
end
let kelvin = $temp + 273.15
let expected = sqrt(16*1.380649e-23*kelvin*resistance*(10e3 - 20))*1e6
echo "noise: 16kTR for $&resistance Ohm is $&expected uVrms, before the temperature coefficient"
if resistors < 0.5*expected
  echo "noise: the poly resistors make too little noise in .noise"
end
.endc
.end
