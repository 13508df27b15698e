* Time-step settings of the whole-modulator benches

* Hold trtol at 2, because at the default of 7 the integration error leaves a white floor near the
* shaped quantization noise
.option trtol=2

* Cut the time step at eight instants 1 to 5.4 ns after each rising clock edge, while the comparator
* regenerates with a time constant near 50 ps. A longer step lets the trapezoidal rule hold the latch
* undecided for a whole phase. The sources drive nothing but their own 1 MOhm loads.
Vbreaka breaka 0 pulse(0 1 {period/2+1.0n} 0.3n 0.5n 0.4n {period})
Rbreaka breaka 0 1meg
Vbreakb breakb 0 pulse(0 1 {period/2+2.8n} 0.6n 1.2n 0.8n {period})
Rbreakb breakb 0 1meg
