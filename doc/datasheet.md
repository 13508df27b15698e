# natdsm datasheet

natdsm is a second-order, 1-bit, continuous-time delta-sigma modulator for the SKY130 process. It converts a ±0.9 V differential input in a 10 kHz band with a 2.56 MHz clock (OSR 128) into a bitstream whose ones density is (1 + vin / 0.9 V) / 2. Its decimation filter turns the bitstream into 24-bit words at 40 kS/s, so that the two make an industrial sensor ADC. A production test mode passes or fails each die's converter in 290 clocks a polarity with no precision source on the tester.

## Features

- 81.9 dB SNDR or more at -6 dBFS in 10 kHz on the real-number model with the .noise floor estimate, at every corner
- 19.5 uVrms or less input-referred noise from 20 Hz to 10 kHz (.noise estimate, extracted first integrator, 125 C)
- 238 uW from supply and reference at 1.8 V and 27 C
- 1.62 to 1.98 V supply, -40 to 125 C
- 24-bit words at 40 kS/s from a sinc4 and two FIR stages, flat within ±0.02 dB to 10 kHz and 90 dB down on every band that folds into it
- Thermal noise set by the first integrator alone, with the second integrator impedance-scaled by four
- Built-in test: a resistor string drives ±1/4 full scale through the input resistors, and the test logic counts ones against a window and screens the second integrator

## Block diagram

```
 inp,inn --Rin--+                                          +-- bleed to VSS
                +--[OTA1, C1]--> x1 --R2--+--[OTA2, C2]--> x2
 dacp,dacn-Rdac-+                |                         |
     ^                           +--Ra--+------Rb----------+
     |                                  |
     |                                 sum --> StrongARM + SR latch --> bit --> testcount --> count, done, pass, shaped
     |                                                                      +--> decimator --> word, word_valid
     +--------------- NRZ DAC <--------------------------------------------+

 test_en, test_neg --> test string: taps at ±1/4 full scale switched onto inp, inn
```

The loop filter is CIFF: two active-RC integrators with a 1.2 us time constant (200 kOhm and 6 pF, then 800 kOhm and 1.5 pF), a resistive summer with a1/a2 = 0.85, a StrongARM comparator with an SR latch that decides on the rising clock edge, and an NRZ resistor DAC into the first integrator. The test logic (testcount) and the decimation filter (decimator) are standard-cell logic on sky130_fd_sc_hd. The test logic is placed and routed; the decimator is synthesised but not yet routed.

## Pins

| pin | direction | levels and limits |
|---|---|---|
| inp, inn | analog in | differential input about VCMI = VREF / 2 = 0.45 V, ±0.9 V differential full scale; each pin sees 200 kOhm into a virtual ground at 0.45 V; leave both open in test mode |
| clk | in | 2.56 MHz, VDD levels; the comparator decides on the rising edge |
| test_en | in | VDD levels; high selects test mode; raise it at least 20 us after VDD reaches 90% |
| test_neg | in | VDD levels; 0 for +1/4 full scale, 1 for -1/4 |
| vref | analog in | 0.9 V reference for the DAC and both output common modes; draws 2.3 uA in normal mode and 45 uA more in test mode |
| ibias | analog out | the board sinks 10 uA from this pin; the pin sits at 0.76 V or more at every corner, so the sink needs at most 0.4 V of compliance |
| bit | out | bitstream, VDD levels, valid at the falling clock edge |
| rst_n | in | VDD levels; reset of the test logic and the decimator, active low; hold it low through power-up. The test logic takes it at once, the decimator at the falling clock edge |
| count[8:0] | out | ones counted in the last test window |
| done | out | high when a test window has been counted |
| pass | out | high when the count lies in its window |
| shaped | out | high when the judged clocks hold a run of three of the majority bit (second-integrator screen, no margin) |
| word[23:0] | out | decimated word, two's complement, 2^22 · vin / 0.9 V, saturating at the 24-bit limits; held for 64 clocks |
| word_valid | out | high for one clock after each new word, 40 kS/s |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| VREF | | 0.9 | | V |
| bias sink at ibias | | 10 | | uA |
| clock | | 2.56 | | MHz |
| input common mode | | 0.45 | | V |
| source resistance per input pin, as simulated | | 1 | | kOhm |

## Electrical characteristics

All figures come from the CI run named in the README (`.ci/run` in a clean clone of commit 17094af, started 24 December 2026). Typical is tt (1.8 V, 27 C), and min and max are taken over tt, slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 125 C, low R and C). Transistor figures are from both integrators extracted from their layouts (exact parallel copies merged) with every other block as a schematic, except where the source says schematic.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| SNDR | -6 dBFS 976.6 Hz (25 cycles in 2^16 clocks), 10 kHz band, with the .noise floor estimate | 81.89 | 82.12 | 82.17 | dB | model |
| SQNDR | -6 dBFS 1 kHz, 10 kHz band, noiseless devices, four records | | 85.72 | | dB | extracted, tt only |
| HD2, HD3 | the same four records, mean spectrum | | -97.30, -93.39 | | dBc | extracted, tt only |
| model SQNDR less transistor SQNDR | the same four inputs | | -0.26 | | dB | model and extracted |
| gain at 10 kHz | -6 dBFS | -0.008 | -0.005 | 0.003 | dB | extracted |
| input-referred noise | 20 Hz to 10 kHz, 125 C, .noise estimate | 19.27 | 19.27 | 19.46 | uVrms | extracted |
| offset, mean ± 3 sigma | untrimmed, 20 mismatch samples a corner | -10.30 | | 11.75 | mV | extracted |
| power, supply and reference | normal mode, 1.8 V, 27 C | | 238.0 | | uW | extracted |
| start-up | VDD, VREF, the bias sink and the input common mode ramped together over 10 us, from VDD at 90% until both output common modes are within 20 mV and the bitstream toggles; a 100 ns supply ramp takes longer | 2.54 | 2.54 | 2.54 | us | extracted |
| test-mode count, +1/4 full scale | | 159 | 160 | 160 | ones of 256 | extracted |
| test-mode count, -1/4 full scale | | 96 | 97 | 97 | ones of 256 | extracted |
| model count less transistor count | either polarity | 0 | 0 | 1 | counts | model and extracted |
| pass from the test logic | both polarities | 1 | 1 | 1 | | extracted with the logic through d_cosim |
| test tap level, differential | each pin loaded by Rin into VCMI, either polarity | 221.90 | 222.03 | 222.03 | mV | schematic |
| test tap common mode | | 451.11 | 451.40 | 451.89 | mV | schematic |
| input pin leakage in normal mode | pins swept 0 to 0.9 V | | 0.0024 | 0.70 | nA | schematic |
| string current in normal mode | | | 0.011 | 2.29 | nA | schematic |
| OTA1 phase margin | with its R, C and summer load | 68.09 | 76.82 | 85.87 | deg | extracted |
| OTA1 CMFB phase margin | | 66.53 | 70.14 | 72.67 | deg | extracted |
| OTA1 loop crossover | | 9.85 | 11.63 | 14.93 | MHz | extracted |
| OTA1 DC gain | | 66.88 | 76.92 | 80.00 | dB | extracted |
| OTA2 phase margin | | 60.27 | 67.44 | 74.83 | deg | extracted |
| OTA2 CMFB phase margin | | 56.16 | 61.02 | 64.31 | deg | extracted |
| OTA2 loop crossover | | 8.49 | 9.89 | 11.98 | MHz | extracted |
| OTA2 DC gain | | 61.20 | 72.08 | 75.87 | dB | extracted |
| comparator delay | | 0.90 | 1.10 | 1.67 | ns | schematic |
| comparator regeneration time constant | | 50.2 | 52.3 | 60.4 | ps | schematic |
| DAC switch on-resistance | high and low side | 594.9 | 665.2 | 898.6 | Ohm | schematic |
| ibias pin voltage | 10 uA sink | 0.76 | 1.11 | 1.50 | V | schematic |
| test logic setup slack | 2.56 MHz clock constrained at 10 MHz, 5% derate | 4.893 | | 7.821 | ns | logic, slow and fast corners |
| test logic hold slack | | 0.174 | | 0.575 | ns | logic, slow and fast corners |
| test logic area | standard cells, after routing | | 1,872 | | um2 | logic |
| test logic power | at the constraint's 10 MHz clock and the flow's default activity | | 33.0 | | uW | logic |

## Test mode

In test mode the string draws 45 uA from VREF, and its taps, ±0.225 V differential about 0.45 V, drive the input resistors through switches, so the test covers the same path as a customer's input. The ideal counts are 160 and 96 ones of 256.

To test a die:
1. Leave inp and inn open, with VDD, VREF, the clock and the bias sink applied, and hold rst_n low while VDD comes up.
2. Raise rst_n, then raise test_en at least 20 us after VDD reaches 90%, with test_neg low.
3. Wait 294 clocks, then read done, count, pass and shaped.
4. Raise test_neg, wait 294 clocks, then read done, count, pass and shaped again.
5. Pass the die when pass is high both times.

Steps 1 to 3 alone are the specification's test of one polarity. Both polarities take longer and catch more:

| procedure | clocks from the tester's edge to the verdict | what it catches |
|---|---|---|
| one polarity, test_neg low (the specification's test) | 291 | a count outside 154 to 166 at +1/4 full scale, from gain or offset |
| both polarities | 588 | also a gain error hidden by an offset of the opposite sign, such as +35 mV of offset with 15.6% gain loss, which counts 160 at +1/4 full scale and passes, but counts 106 at -1/4 |

test_en and test_neg pass two-flop synchronisers clocked on the falling edge, and the counter is cleared while test_en is low. rst_n clears every register at once. After test_en rises, or after the synchronised test_neg changes, the logic clears done, pass and shaped, waits 32 clocks, counts ones of bit for 256 clocks and then asserts done, 290 clocks after the pin change. pass is high when the count lies in the window (154 to 166 at test_neg = 0, 90 to 102 at test_neg = 1). shaped is high when the 287 judged clocks hold at least one run of three or more of the majority bit (ones at test_neg = 0, zeros at test_neg = 1). A die with a dead second integrator is a first-order loop, which still counts 160 and 96 and passes the window, but at the measured excess delay makes no such run.

Note that shaped has no margin, so it is a screen that your test flow may use and not part of the pass verdict. In the model sweep at the measured excess delay, 0.3% of good dies read shaped = 0 and no die with a dead x2 reads 1. Good dies read 0 because a second-order loop can settle into the first-order loop's pattern at a DC input, and a dead x2 reads 1 once the excess delay reaches 20% of a period. The record Pass rule has the sweep.

## Decimated words

The decimator filters the bitstream in three stages: a sinc4 decimating by 16 to 160 kS/s, a 15-tap half-band FIR decimating by 2, and a 19-tap FIR decimating by 2 to 40 kS/s that also takes out the sinc4's droop of -0.22 dB at 10 kHz. Both FIR stages share one multiplier-accumulator. A word is 2^22 · vin / 0.9 V, so full scale sits at ±2^22 and leaves room for the cascade's overshoot of about 11% on a full-scale step, and the words saturate at the 24-bit limits rather than wrap.

| timing | value |
|---|---|
| word rate | 40 kS/s, one word every 64 clocks |
| word_valid | high for the one clock after each new word |
| group delay of the signal | 430 clocks (168 us) |

| filter response | value |
|---|---|
| passband ripple, 500 Hz to 10 kHz | ±0.012 dB |
| attenuation of inputs from 30 kHz to 1.28 MHz that fold into 0 to 10 kHz | 93.9 dB or more |
| attenuation of inputs from 50 to 70 kHz, which land at 10 to 20 kHz | 65.9 dB or more |

The filter response comes from the decimator bench, tones on the ideal loop's bitstream through the RTL, in the CI run named under Electrical characteristics.

You should read the words, not the bitstream, for these figures. They come from the model bench in the CI run named under Electrical characteristics, the model with the .noise floor estimate at each corner, its bitstream passed through the decimator's fixed-point reference, which the decimator bench holds equal to the RTL word for word. The noise is the rms of 2,048 words at zero input. The integral nonlinearity is the worst departure of 17 DC levels over ±0.45 V from their least-squares line, each level the mean of 256 words. The sines are 97 cycles in 4,096 words (947 Hz).

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| words' SNDR, -6 dBFS 1 kHz | 82.10 | 82.15 | 81.90 | dB |
| words' SNDR less the bitstream's | 0.015 | 0.019 | -0.001 | dB |
| noise at zero input | 22.6 | 19.7 | 23.9 | uVrms |
| noise at zero input, bits of the 1.8 V range | 16.28 | 16.48 | 16.20 | bits |
| integral nonlinearity, DC over ±0.45 V | 24.4 | 21.8 | 23.8 | uV |
| integral nonlinearity, of the 1.8 V range | 13.5 | 12.1 | 13.2 | ppm |
| gain error of the DC line | -0.191 | -0.126 | -0.213 | % |
| offset of the DC line | 3.1 | 9.2 | 1.1 | uV |
| -20 dBFS sine: gain | -0.01 | -0.01 | -0.02 | dB |
| -20 dBFS sine: HD2, HD3 | -94.6, -89.8 | -90.0, -82.0 | -94.9, -85.9 | dBc |
| -20 dBFS sine: worst of HD2 to HD9 | -88.6 | -82.0 | -82.5 | dBc |
| -20 dBFS sine: largest in-band spur | -85.6 | -82.0 | -82.5 | dBc |
| -20 dBFS sine: SNDR | 68.1 | 67.3 | 67.7 | dB |
| -40 dBFS sine: gain | -0.01 | 0.00 | -0.02 | dB |
| -40 dBFS sine: HD2, HD3 | -65.0, -52.8 | -58.6, -64.5 | -71.9, -55.8 | dBc |
| -40 dBFS sine: worst of HD2 to HD9 | -52.2 | -54.0 | -52.0 | dBc |
| -40 dBFS sine: largest in-band spur | -52.2 | -52.4 | -52.0 | dBc |
| -40 dBFS sine: SNDR | 44.4 | 44.3 | 44.6 | dB |
| -60 dBFS sine: gain | -0.09 | -0.13 | -0.05 | dB |
| -60 dBFS sine: HD2, HD3 | -28.4, -29.9 | -38.6, -25.9 | -63.7, -29.2 | dBc |
| -60 dBFS sine: worst of HD2 to HD9 | -28.4 | -25.9 | -29.2 | dBc |
| -60 dBFS sine: largest in-band spur | -28.4 | -25.9 | -29.2 | dBc |
| -60 dBFS sine: SNDR | 21.6 | 19.2 | 25.3 | dB |
| -80 dBFS sine: gain | -84.05 | -95.85 | -40.46 | dB |
| -80 dBFS sine: HD2, HD3 | -7.1, -11.3 | -6.3, -11.4 | -23.1, -15.4 | dBc |
| -80 dBFS sine: worst of HD2 to HD9 | -7.1 | -6.3 | -15.4 | dBc |
| -80 dBFS sine: largest in-band spur | 3.5 | 2.6 | -0.2 | dBc |
| -80 dBFS sine: SNDR | -18.3 | -18.7 | -11.7 | dB |

Small inputs do not behave as a linear converter. At -40 dBFS the worst harmonic reaches -52 to -54 dBc, at -60 dBFS -26 to -29 dBc, and a -80 dBFS sine loses 40 to 96 dB of its level. A 1-bit second-order loop correlates its quantization error with a small input. In a copy of the tt parameters, the -80 dBFS sine came back to within 2 dB of its level when either the comparator's regeneration time constant or the DAC's delays were set to zero, and stayed away with the integrators' gain raised a hundredfold or the noise floor removed, so the loop's idle pattern locks against the input through the timing of its bit edges. Dither at the quantizer or a third-order loop is the remedy, and neither is built.

## Model parameters

The real-number model (`model/natdsm_model.sv`) takes these parameters from block runs at each corner, made by `natdsm/params.py` through the blocks' ports with both integrators extracted from their layouts. The figures below are the testmode bench's parameter files in the CI run named under Electrical characteristics. Voltages are differential, and the noise density is a .noise estimate at the corner's own temperature. lag1_s and lag2_s are each integrator's excess phase at 1 MHz taken as a delay, where the model places its pole, and the comparator's delay and the DAC's are given for each edge of the bit.

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| period_s | 390.6 | 390.6 | 390.6 | ns |
| vref_v | 0.9 | 0.9 | 0.9 | V |
| r_in_ohm | 200.8 | 220.4 | 183 | kOhm |
| r_dac_ohm | 200.8 | 220.4 | 183 | kOhm |
| tau_in_s | 1.285 | 1.57 | 1.047 | us |
| tau_dac_s | 1.285 | 1.57 | 1.047 | us |
| tau2_s | 1.275 | 1.532 | 1.058 | us |
| gain1 | 7016 | 10006 | 2209 | V/V |
| gain2 | 4017 | 6218 | 1148 | V/V |
| lag1_s | 19.23 | 19.21 | 19.8 | ns |
| lag2_s | 20.12 | 20.19 | 20.39 | ns |
| swing1_v | 0.6697 | 0.5215 | 0.7225 | V |
| swing2_v | 0.6776 | 0.5319 | 0.727 | V |
| summer_x1_weight | 0.4604 | 0.4604 | 0.4604 |  |
| summer_x2_weight | 0.5396 | 0.5396 | 0.5396 |  |
| summer_tau_s | 5.5 | 6.493 | 4.783 | ns |
| cmp_offset_v | -0.5841 | 0.4251 | -1.144 | uV |
| cmp_delay0_rise_s | 0.7709 | 1.316 | 0.5843 | ns |
| cmp_delay0_fall_s | 0.7489 | 1.307 | 0.5416 | ns |
| cmp_tau_regen_s | 52.7 | 59.69 | 51.33 | ps |
| dac_ron_high_ohm | 665.2 | 898.5 | 594.9 | Ohm |
| dac_ron_low_ohm | 635.3 | 641.3 | 680.7 | Ohm |
| dac_delay_rise_s | 150.8 | 245.5 | 102.6 | ps |
| dac_delay_fall_s | 172.1 | 250.2 | 146.3 | ps |
| tap_pos_v | 0.2243 | 0.2244 | 0.224 | V |
| tap_neg_v | -0.2243 | -0.2244 | -0.224 | V |
| tap_source_ohm | 2.024 | 2.257 | 1.858 | kOhm |
| noise_density_v_rthz | 168 | 146.1 | 193.1 | nV/sqrt(Hz) |

## Plots

![Spectrum](spectrum.png)

The spectrum is the mean of the sine bench's four transistor records at tt (-6 dBFS 1 kHz, 5,120 clocks each, Hann window), with both integrators extracted and the other blocks schematic, from the sine bench at tt in the CI run named under Electrical characteristics, drawn by `design/plot_spectrum.py` (`make spectrum-png`). Devices are silent in transient, so it shows quantization noise and distortion only.

![SNDR against input amplitude](sndr_amplitude.png)

SNDR and SQNR against input amplitude are from the model with the parameters that the model bench measured at fast_hot, the corner with the lowest model SNDR, in the CI run named under Electrical characteristics, drawn by `design/plot_sndr.py` (`make sndr-plot`). Its -6 dBFS point (0.451 V) reads 81.4 dB against the model bench's 81.89 dB at 0.45 V, because a slightly different input gives the one record different bits. SNDR peaks at 83.0 dB at -5 dBFS, the SQNR falls from -2 dBFS, and the loop overloads at 0 dBFS. The words' SNDR differs from the bitstream's by 0.3 dB or less at every level, the most at -80 dBFS.

![Spectrum of the decimated words](words_spectrum.png)

The spectrum of the decimated words is the model bench's 1 kHz sine at -6 and -60 dBFS, with the parameters that the model bench measured at tt in the CI run named under Electrical characteristics, through the decimator's reference (1,024 words, Hann window), drawn by `design/plot_words.py` (`make words-plot`). At -60 dBFS the second and third harmonics stand out of the floor, as the figures under Decimated words give.

![Input noise density](noise_density.png)

The input-referred noise density is a .noise estimate on the extracted integrator1 (as redrawn, exact parallel copies merged) loaded by the second integrator, at tt and 125 C, from `make noise-plot` on commit 77cc8ce, drawn by `design/plot_noise.py`.

![integrator1 layout](integrator1_layout.png)

integrator1 is 183.2 by 190.4 um (34,887 um2), drawn as a mirror about its vertical axis: the half circuit driven from vgp on the left and its twin on the right, C1 in a 2 x 3 array on each side of the input pair, the input pair inside a p+ guard ring, and the folded Rin/Rdac and sensing arrays across the bottom and top. It is drawn by `layout/integrator1.tcl` with the kit's device generators, and the plot by `layout/plot.py` (`make layout-png`).

![integrator2 layout](integrator2_layout.png)

integrator2 is 139.6 by 187.8 um (26,213 um2), drawn by the same procedures from its own floorplan (`layout/integrator2.tcl`): a mirror about its vertical axis, the input pair in two crossed rows inside a p+ guard ring, C2 as a cross-coupled quad of three 0.25 pF units a side beside the pair, R2 and the bleed resistors interdigitated across the bottom, and the sensing chains interleaved across the top.
