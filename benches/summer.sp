natdsm summer delay into the comparator
* Step x1 differentially with x2 held at VCMO and read the sum's 50% delay
Vsupply vdd 0 {vdd}
Vreference vref 0 {vref}
Vclock clk 0 {vdd}

* OTA outputs, low impedance about VCMO
Vx1p x1ps 0 pwl(0 {vref} 100n {vref} 100.1n {vref+0.1})
Vx1n x1ns 0 pwl(0 {vref} 100n {vref} 100.1n {vref-0.1})
Rx1p x1ps x1p 100
Rx1n x1ns x1n 100
Vx2 x2 0 {vref}

Xsum x1p x1n x2 x2 sump sumn 0 summer
Xcmp sump sumn clk bit bitb pin vdd 0 comparator
Cpin pin 0 50f
Xdac bit bitb dacp dacn vref vdd 0 dac
Rdacp dacp cm 200k
Rdacn dacn cm 200k
Vcm cm 0 {vref/2}

.control
set num_threads=1
tran 0.05n 400n
let sum = v(sump) - v(sumn)
meas tran final find sum at=390n
let target = final / 2
meas tran half when sum=$&target rise=1
let delay = (half - 100.05n) * 1e9
let ratio = final / 0.2
echo "delay_ns = $&delay"
echo "x1_weight = $&ratio"
.endc
.end
