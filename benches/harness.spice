* Bench supply, reference, bias and clock

* Supply ramps to vdd in 10 us through its source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Vground vss 0 0

* Reference buffer output, decoupled on the board
Vreference reference 0 pwl(0 0 10u {vref})
Rreference reference vref 10
Creference vref 0 100n

* Board current sink, ramped with the supply, with a knee near 0.3 V and 100 MOhm
Bbias ibias 0 i = {ibias} * min(time / 10u, 1) * tanh(max(v(ibias), 0) / 0.1)
Rbias ibias 0 100Meg
Cbias ibias 0 2p

* 2.56 MHz clock with 1 ns edges through 50 ohm
.param period=390.625n
Vclock clock 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclock clock clk 50
