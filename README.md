# natdsm

natdsm is a second-order, 1-bit, continuous-time delta-sigma modulator for SKY130. It converts a ±0.9 V differential input in a 10 kHz band at a 2.56 MHz clock (OSR 128), from 1.62 to 1.98 V and -40 to 125 C, and it is the front end of an industrial sensor ADC. A production test mode lets a tester pass or fail each die in under 300 clocks with no precision source.

The design budgets thermal noise by impedance scaling. The first integrator alone sets the noise floor, through the 16kTR of its 200 kOhm input and DAC resistors, and the second integrator is the first scaled by four (R times four, C and bias current divided by four), so its noise reaches the input divided by the first integrator's gain. The technique follows VLSI Data Conversion Circuits, Lecture 39 (Integrator Design 2), on the input-referred noise of the summing integrator and the impedance scaling of later integrators.

## Block diagram

```
 inp,inn --Rin--+                                          +-- bleed to VSS
                +--[OTA1, C1]--> x1 --R2--+--[OTA2, C2]--> x2
 dacp,dacn-Rdac-+                |                         |
     ^                           +--Ra--+------Rb----------+
     |                                  |
     |                                 sum --> StrongARM + SR latch --> bit
     +--------------- NRZ DAC <--------------------------------------------+

 test_en, test_neg --> test string: taps at ±1/4 full scale switched onto inp, inn
```

The loop filter is CIFF with a1/a2 = Rb/Ra = 0.85, chosen by the ideal-loop sweep in `doc/loop_sweep.md`. Both integrators have a 1.2 us time constant (200 kOhm and 6 pF, 800 kOhm and 1.5 pF). The comparator decides on the rising clock edge and its SR latch holds the bit for the whole period, so the DAC is NRZ.

| cell | contents |
|---|---|
| integrator1 | OTA1 (two-stage Miller, pfet_01v8_lvt pair, 0.99 pF Miller Cc sized at slow_hot, with an Rz that puts a left-half-plane zero at three times the crossover at fast_hot, resistive-sensing CMFB), Rin and Rdac of 200 kOhm in 1.41 um res_high_po, C1 of six 1 pF MIM units a side; drawn in `layout/` |
| integrator2 | OTA2 at a quarter of OTA1's widths and currents (the CMFB tail and the 100 fF sensing capacitors keep OTA1's sizes), R2 of 800 kOhm, 800 kOhm bleed resistors, C2 of six 0.25 pF MIM units a side (1.48 pF); drawn in `layout/` |
| summer | Ra = 434 kOhm and Rb = 370 kOhm a side in res_high_po strips |
| comparator | clock buffer, StrongARM latch, NAND SR latch, DAC drive buffers, and a separate buffer for the bit pin |
| dac | two inverters on VREF, pfet_01v8_lvt in an n-well on VREF and nfet_01v8 |
| teststring | eight 2.5 kOhm res_high_po units from VREF, taps at 3/8 and 5/8, enable and tap switches |
| bias | pfet_01v8_lvt diode on ibias, mirrors to 10 uA (ib1) and 2.5 uA (ib2) |

The top level is `top/natdsm.spice`; each cell is one subcircuit in `cells/`, with the reason for each device's size beside it. Each integrator brings its OTA outputs (otap, otan) and its feedback side (C1 or C2, the sensing resistors and the outgoing wires) out as separate ports, which the top level joins, so that a bench opens the loop there without naming a device. The wire loads between blocks are one subcircuit, `top/wires.spice`, which the loop and noise benches use too. Those benches and the model's parameter decks (`natdsm/params.py`) take their supplies and top-level load, their static input and their noise servo from the same files, `benches/load.spice`, `benches/static_input.spice` and `benches/servo.spice`. The sizes come from gm/ID tables of the kit's devices (`make gmid`) through the scripts `design/size_*.py`, and `tests/test_sizes.py` checks that the cells carry exactly the sizes that the scripts print.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input about VCMI = 0.45 V, ±0.9 V differential full scale; left open in test mode |
| clk | in | 2.56 MHz clock at VDD levels |
| test_en | in | test mode: the string turns on and its taps drive inp and inn |
| test_neg | in | test polarity: 0 for +1/4 full scale, 1 for -1/4 |
| vref | in | 0.9 V reference for the DAC and both output common modes |
| ibias | out | the board sinks 10 uA from this pin; the pin sits at 0.76 V or more at every corner, so the sink needs at most 0.4 V of compliance |
| bit | out | bitstream, ones density (1 + vin / 0.9 V) / 2, valid at the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |
| rst_n | in | reset of the test logic (asynchronous) and the decimator (at the falling clock edge), active low, held low through power-up |
| count[8:0] | out | test logic: ones counted in the last test window |
| done | out | test logic: the window has been counted |
| pass | out | test logic: the count lies in its window |
| shaped | out | test logic: the judged clocks hold a run of three of the majority bit (second-integrator screen, no margin) |
| word[23:0] | out | decimator: 24-bit two's-complement word, 2^22 · vin / 0.9 V, saturating |
| word_valid | out | decimator: high for one clock after each new word, 40 kS/s |

The test logic (`rtl/testcount.sv`) and the decimator (`rtl/decimator.sv`) are standard-cell logic on sky130_fd_sc_hd, clocked by clk and fed by bit, rst_n, test_en and test_neg. The flow takes the test logic through OpenROAD. The decimator synthesises in Yosys (6,420 cells), but its detailed route did not finish in the flow bench's 30 minutes on one thread, so its place and route stays on the pending list.

## Results

The figures below come from one CI run: `.ci/run` in a clean clone of commit 17094af with an empty HOME, started on 24 December 2026, which ended SIGNOFF PASS for all three configurations with the items of `signoff/pending` printed. The corners are those of the specification: tt (tt, 1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The netlist column says what was simulated. Every whole-modulator bench, loop1, loop2 and noise use both integrators extracted from their layouts (capacitance only, exact parallel copies merged by `make netlist`) with every other block as a transistor schematic, and the block benches (dac, comparator, summer, bias, teststring) are schematics. The model rows run the real-number model with parameters measured at the corner on the extracted integrators, and the logic rows run the test logic in Verilator, Icarus and the OpenROAD flow. The noise row is a .noise estimate at 125 C with each corner's process and supply. The offset row gives mean - 3 sigma / mean + 3 sigma of 20 mismatch samples. Stretch rows are left out. `doc/datasheet.md` gives the same results as electrical characteristics.

| row | limit | tt | slow_cold | fast_hot | unit | bench | netlist |
|---|---|---|---|---|---|---|---|
| sine_tt | ≥ 76 | 85.72 |  |  | dB | sine | extracted integrators |
| tone_gain | -0.5 to 0.5 | -0.005 | 0.003 | -0.008 | dB | tone | extracted integrators |
| testmode_pos | 154 to 166 | 160 | 159 | 160 | ones of 256 | testmode | extracted integrators |
| testmode_neg | 90 to 102 | 97 | 97 | 96 | ones of 256 | testmode | extracted integrators |
| offset | -15 to 15 | -9.438 / 10.67 | -9.465 / 10.7 | -10.3 / 11.75 | mV | offset | extracted integrators |
| model_agreement_pos | ≤ 3 | 0 | 1 | 0 | counts | testmode | extracted integrators |
| model_agreement_neg | ≤ 3 | 1 | 1 | 0 | counts | testmode | extracted integrators |
| sndr | ≥ 72 | 82.12 | 82.17 | 81.89 | dB | model, parameters from the extracted integrators | model |
| noise | ≤ 30 | 19.27 | 19.46 | 19.29 | uVrms | noise | extracted integrators |
| pm_integrator1 | ≥ 55 | 76.82 | 85.87 | 68.09 | deg | loop1 | extracted integrators |
| pm_integrator1_cm | ≥ 45 | 70.14 | 72.67 | 66.53 | deg | loop1 | extracted integrators |
| pm_integrator2 | ≥ 50 | 67.44 | 74.83 | 60.27 | deg | loop2 | extracted integrators |
| pm_integrator2_cm | ≥ 45 | 61.02 | 64.31 | 56.16 | deg | loop2 | extracted integrators |
| startup | ≤ 20 | 2.535 | 2.537 | 2.54 | us | startup | extracted integrators |
| power | ≤ 400 | 238 |  |  | uW | power | extracted integrators |
| logic_bench | ≤ 0 | 0 |  |  | failures | logic | logic |
| logic_reset | ≤ 0 | 0 |  |  | outputs | logic | logic |
| flow_route | ≤ 0 | 0 |  |  | violations | flow | logic |
| flow_setup_slow | ≥ 0 | 4.893 |  |  | ns | flow | logic |
| flow_hold_slow | ≥ 0 | 0.5748 |  |  | ns | flow | logic |
| flow_setup_fast | ≥ 0 | 7.821 |  |  | ns | flow | logic |
| flow_hold_fast | ≥ 0 | 0.1744 |  |  | ns | flow | logic |
| decimator_bench | ≤ 0 | 0 |  |  | failures | decimator | logic |
| decimator_ripple | ≤ 0.02 | 0.012 |  |  | dB | decimator | logic and ideal loop |
| decimator_stopband | ≥ 90 | 93.9 |  |  | dB | decimator | logic and ideal loop |
| decimator_sndr_loss | -0.3 to 0.3 | 0.015 | 0.019 | -0.001 | dB | model | model and logic |
| startup_cm | ≤ 50 | 8.85 | 10.77 | 11.6 | mV | startup | extracted integrators |
| startup_x2_swing | ≥ 0.5 | 0.911 | 0.641 | 1.456 | ratio | startup | extracted integrators |
| startup_decision | ≤ 20 | 1.36 | 1.896 | 1.349 | ns | startup | extracted integrators |
| sine_model_agreement | -3 to 3 | -0.26 |  |  | dB | sine | model and extracted integrators |
| testmode_logic_pass_pos | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrators |
| testmode_logic_pass_neg | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrators |
| testmode_logic_done | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrators |
| testmode_logic_count_pos | ≤ 0 | 0 | 0 | 0 | counts | testmode | extracted integrators |
| testmode_logic_count_neg | ≤ 0 | 0 | 0 | 0 | counts | testmode | extracted integrators |
| model_x1_rms | ≤ 6 | 0.679 | 2.596 | 1.343 | % | testmode | extracted integrators |
| model_x2_rms | ≤ 20 | 3.856 | 1.469 | 8.984 | % | testmode | extracted integrators |
| replay_x1 | ≤ 1 | 0.071 | 0.285 | 0.153 | % | testmode | model and extracted integrators |
| replay_x2 | ≤ 3 | 0.926 | 1.547 | 0.772 | % | testmode | model and extracted integrators |
| replay_x1_tau_long | ≥ 1 | 7.23 | 5.041 | 8.032 | % | testmode | model and extracted integrators |
| replay_x2_tau_long | ≥ 3 | 39.83 | 13.74 | 45.96 | % | testmode | model and extracted integrators |
| sine_replay_x1 | ≤ 1 | 0.08 |  |  | % | sine | model and extracted integrators |
| sine_replay_x2 | ≤ 3 | 0.799 |  |  | % | sine | model and extracted integrators |
| crossover_integrator1 | ≥ 8 | 11.63 | 14.93 | 9.853 | MHz | loop1 | extracted integrators |
| crossover_integrator2 | ≥ 8 | 9.893 | 11.98 | 8.493 | MHz | loop2 | extracted integrators |
| gain_integrator1 | ≥ 60 | 76.92 | 80 | 66.88 | dB | loop1 | extracted integrators |
| gain_integrator2 | ≥ 60 | 72.08 | 75.87 | 61.2 | dB | loop2 | extracted integrators |
| saturation_integrator1 | ≥ 50 | 95.86 | 80.16 | 58.07 | mV | loop1 | extracted integrators |
| saturation_integrator2 | ≥ 50 | 175.9 | 141.9 | 59.03 | mV | loop2 | extracted integrators |
| bias_pin | ≥ 0.4 | 1.108 | 0.7599 | 1.501 | V | bias | schematic |
| dac_switch_high | ≤ 2000 | 665.2 | 898.6 | 594.9 | ohm | dac | schematic |
| dac_switch_low | ≤ 2000 | 635.3 | 641.3 | 680.7 | ohm | dac | schematic |
| comparator_regeneration | ≤ 100 | 52.28 | 60.35 | 50.22 | ps | comparator | schematic |
| summer_delay | ≤ 15 | 4.17 | 5.018 | 3.442 | ns | summer | schematic |
| comparator_delay | ≤ 15 | 1.095 | 1.67 | 0.903 | ns | comparator | schematic |
| teststring_tap_pos | 218.25 to 231.75 | 222 | 221.9 | 221.9 | mV | teststring | schematic |
| teststring_tap_neg | -231.75 to -218.25 | -222 | -221.9 | -222 | mV | teststring | schematic |
| teststring_cm | 440 to 460 | 451.4 | 451.1 | 451.9 | mV | teststring | schematic |
| teststring_leakage | ≤ 10 | 0.002434 | 0.0018 | 0.6996 | nA | teststring | schematic |
| teststring_off_current | ≤ 100 | 0.01103 | 0.004508 | 2.289 | nA | teststring | schematic |

The sine bench at tt also printed HD2 at -97.30 dBc and HD3 at -93.39 dBc, from the mean spectrum of its four records (`doc/spectrum.png`, drawn from this run's records by `make spectrum-png`). HD3 stands 2.6 to 3.5 dB above its neighbouring bins (-96.9 and -96.0 dBc), so it is close to the shaped-noise floor of four records. The model, which takes each edge's comparator and DAC delays apart, printed -97.15 and -97.40 dBc on the same four inputs. The replay rows drive the model's loop filter with the transistors' own bits, with its state set onto theirs every 16 clocks, and compare x1 and x2 clock by clock. replay_x1_tau_long and replay_x2_tau_long replay a copy of the parameters with tau_in and tau_dac 5% long, which the replay rows must tell apart from the measured ones.

## The drawn integrators

Both integrators signed off on their own (`signoff/integrator1.toml` and `signoff/integrator2.toml`, kind analog) in the same run, with zero DRC errors in KLayout and Magic, an LVS match in netgen and their rows met:

| figure | integrator1 | integrator2 | unit |
|---|---|---|---|
| area | 34,887 | 26,213 | um2 |
| extracted wiring capacitance | 1,792 | 951 | fF |
| phase margin at tt, slow_cold, fast_hot (at least 55 and 50) | 76.82, 85.87, 68.09 | 67.44, 74.83, 60.27 | deg |
| balance_large, pairs over 50 fF (at most 3) | 0.286 | 0.206 | % |
| balance_small, pairs of 50 fF or less (at most 1) | 0.086 | 0.282 | fF |
| balance_coupling, third-net couplings (at most 1) | 0.502 | 0.827 | of the allowance |

The balance bench (`benches/balance.py`) reads the capacitors of the netlist that sign-off simulates and prints, for each differential pair, both totals, their difference in fF and in %, and the worst coupling to a third net against its twin's. The capacitance figures hold at every corner, because the extraction has one set of capacitors.

integrator2 is drawn by the same procedures (`layout/draw.tcl`) from its own floorplan (`layout/integrator2.tcl`). C2 is six 0.25 pF units a side, in a cross-coupled quad of three-unit groups beside the input pair, and the sensing resistors are eight 250 kOhm segments a side, because a folded 500 kOhm segment would be wider than the cell. The sensing capacitors keep integrator1's 100 fF instead of a quarter of it. With 25 fF, the 30 fF of wiring on vcms made a lag network whose pole and zero straddled the CMFB crossover, and the extracted CMFB margin fell to 33.9 degrees at fast_hot (`doc/design_notes.md`). loop2's figures on the integrator2 schematic in the CI run of commit 77cc8ce (before) against its extraction in this run (after):

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| pm_integrator2 (at least 50) | 77.6 / 67.44 | 87.28 / 74.83 | 68.38 / 60.27 | deg |
| pm_integrator2_cm (at least 45) | 53.7 / 61.02 | 51.84 / 64.31 | 53.91 / 56.16 | deg |
| crossover_integrator2 (at least 8) | 12.07 / 9.893 | 15.38 / 11.98 | 10.35 / 8.493 | MHz |
| gain_integrator2 (at least 60) | 73.21 / 72.08 | 76.72 / 75.87 | 63.24 / 61.2 | dB |
| saturation_integrator2 (at least 50) | 177.2 / 175.9 | 141.9 / 141.9 | 64.03 / 59.03 | mV |

The differential margin and the crossover fell with the extracted wiring on dp, dn and the outputs and with the larger sensing capacitors, which load the outputs. The crossover keeps 0.49 MHz of margin at fast_hot. The whole-modulator figures moved little. sine_tt went from 84.73 to 85.72 dB, a change of the size that any new set of bits gives four short records (`doc/design_notes.md`, second harmonic), and the model's sndr from 81.43 to 81.89 dB at its worst corner.

## integrator1's redraw

integrator1 was redrawn as a mirror about its vertical axis, with a p+ guard ring round the input pair, C1 beside the pair, folded resistor strips and the resistor arrays ordered for matching. At the same time, OTA1's Miller zero resistor went from 6.1 to 8.9 kOhm and its Miller capacitor from 0.91 to 0.99 pF, to raise the phase margin at fast_hot (`doc/design_notes.md`), and OTA2 followed through the scaling by four. The table gives the CI run of commit ef1a32f (before) against the CI run of commit 77cc8ce (after), both with the integrator2 schematic:

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| area | 50,554 / 34,887 | | | um2 |
| extracted wiring capacitance | 2,396 / 1,792 | | | fF |
| worst p/n imbalance, pairs over 50 fF | 31.2 / 0.286 | | | % |
| worst p/n imbalance, pairs of 50 fF or less | 10.4 / 0.086 | | | fF |
| pm_integrator1 | 64.59 / 76.9 | 72.34 / 85.92 | 57.83 / 68.17 | deg |
| pm_integrator1_cm | 61.01 / 70.16 | 64.14 / 72.69 | 56.91 / 66.56 | deg |
| crossover_integrator1 | 10.96 / 11.64 | 12.74 / 14.96 | 9.607 / 9.862 | MHz |
| gain_integrator1 | 76.91 / 76.92 | 79.99 / 80 | 66.87 / 66.88 | dB |
| noise (.noise estimate) | 19.25 / 19.27 | 19.43 / 19.45 | 19.29 / 19.31 | uVrms |
| offset, mean - 3 sigma | -8.10 / -9.75 | -8.18 / -9.13 | -8.68 / -10.23 | mV |
| offset, mean + 3 sigma | 7.66 / 10.89 | 7.87 / 10.36 | 8.29 / 11.42 | mV |
| pm_integrator2 | 66.95 / 77.6 | 75.56 / 87.28 | 59.42 / 68.38 | deg |
| pm_integrator2_cm | 51.16 / 53.7 | 49.33 / 51.84 | 51.3 / 53.91 | deg |
| crossover_integrator2 | 11.91 / 12.07 | 13.59 / 15.38 | 10.67 / 10.35 | MHz |
| sine_tt | 86.42 / 84.73 | | | dB |

Of the phase-margin gain at fast_hot, the redraw alone gave 1.3 degrees (59.12 with the old Rz and Cc) and the new Rz and Cc the rest. Four figures got worse:
- The offset's spread grew, with a sigma of 3.4 mV at tt against 2.6 mV. The redrawn cell has the same device areas, so the kit's mismatch gives it the same variance, but its devices are numbered differently and the same seeds draw differently. At tt, 60 samples (`signoff sim signoff/natdsm.toml offset --corner tt --samples 60`, on commit 77cc8ce outside CI) gave a sigma of 3.18 mV, 95% interval 2.70 to 3.88 mV, and mean ± 3 sigma of -9.22 / +9.88 mV. The 20 samples before gave 2.63 mV, 95% interval 2.00 to 3.84 mV, so the two overlap and the rise is not resolved by these samples. The margin to ±15 mV is 3.6 mV at worst (fast_hot).
- sine_tt fell 1.7 dB. The ideal loop gives 84.5 dB on the same four noiseless records (`doc/design_notes.md`, second harmonic), so both figures lie at the records' quantization limit, and any change of the circuit changes the bits.
- crossover_integrator2 fell 0.32 MHz at fast_hot, because OTA2's Miller capacitor grew with OTA1's by the scaling by four. It stays above its 8 MHz row, which OTA2 meets with most margin at slow_hot.
- The noise rose 0.02 uVrms, because the folded Rin and Rdac gain one contact a strip and read 0.5% higher. The same contacts raise tau1 by about 0.5%.

The loop gain margins, which no row holds, fell by 1 to 4 dB to 9.5 to 12.4 dB on the extraction of the old layout, the price of the larger Rz (`doc/design_notes.md`). They were not measured on the redrawn cell.

## Faults

Each planted fault was caught in that run:

| fault | patch | row that fails |
|---|---|---|
| ib2_open | OTA2's bias net misspelt, a dead second integrator | startup_x2_swing (ratio 0.105, 0.070 and 0.412 at tt, slow_cold and fast_hot) |
| ib2_open_model | the same | model_x2_rms (631, 672 and 159% at tt, slow_cold and fast_hot), while pass read 1 and shaped 0 |
| rin_contact | the via1 at the left-end joints of the p resistor chains left out of the layout script | lvs (integrator1) |
| x2n_via | the x2n link across integrator2 started on the x2p trunk, so it has no via to its own | lvs (integrator2) |
| c2_unscaled | C2 drawn and netlisted as C1's six 1 pF units, in the schematic and the floorplan, so tau2 is four times too long | sndr (68.45, 68.01 and 70.66 dB at tt, slow_cold and fast_hot) |
| testcount_no_restart | the test logic restarts only when test_en rises | logic_bench (75 failures) |
| testcount_window_runs | runs of the majority bit tracked only inside the 256-clock window | logic_bench (14 failures) |
| testcount_last_run | a run of three that ends on the last judged clock dropped | logic_bench (2 failures) |
| testcount_last_restart | a restart on the last judged clock ignored, so done rises with the old polarity's verdict | logic_bench (4 failures) |
| halfband_carry | the half-band pre-adder one bit too narrow, so a carry is dropped | decimator_bench (5 failures) |

c2_unscaled is built through `make netlist`, so every bench simulates the patched cell's extraction. The patched cell passes DRC and LVS, as a real slip would: `signoff run signoff/integrator2.toml --only drc,lvs` on a patched copy of commit 59d1275 passed both. A dead second integrator still counts 160 and 96 and passes the window, so the fault that once aimed at pass now aims at model_x2_rms.

## CI time

The CI run took 37.3 minutes on this machine's 8 cores and 192 minutes of CPU. The setup (packages, gm/ID tables, sizes, both layouts, merged netlists, model and `make test`) took 3.1 minutes, and each integrator's sign-off about a minute beside natdsm's. natdsm's rows took 24.2 minutes and its eight planted faults 10.1 minutes after them. The critical path is natdsm's four sine records at tt, 23 to 24 minutes each on one thread (15.3 minutes with the integrator2 schematic), then the faults, of which ib2_open_model's three testmode runs are the longest. The run is 7 minutes over the half hour aimed at. The extracted integrator2 costs 6 to 8 of them through the sine records, and the four logic faults and the decimator's fault about 4 more. The records are the specification's, so they were not shortened.

## Test mode

In test mode the string draws 45 uA from VREF, and its taps (±0.225 V differential about 0.45 V) drive the input resistors through switches, so the test covers the same path as a customer's input. The ideal counts are 160 and 96 ones of 256, and the window is ±6 counts.

To test a die with one polarity:
1. Hold rst_n low while VDD comes up, and raise it before test_en. Leave inp and inn open.
2. Raise test_en at least 20 us after VDD reaches 90%, with test_neg low.
3. Read done, count, pass and shaped once done is high, which is 290 clocks after the pin change.
4. For the other polarity, raise test_neg, wait four clocks, then poll done again.

The test logic (`rtl/testcount.sv`) gives these results:

| output | meaning |
|---|---|
| count[8:0] | ones of bit in the 256 counted clocks, rising while they are counted |
| done | the window has been counted, and it stays high until test_en falls, test_neg changes or rst_n is asserted |
| pass | the count lies in its window (154 to 166 at test_neg = 0, 90 to 102 at test_neg = 1) |
| shaped | the 287 judged clocks (the wait and the window) hold at least one run of three or more of the majority bit (ones at test_neg = 0, zeros at test_neg = 1) |

pass is the specification's test, and it is the one that you should use to pass or fail a die.

You can run one polarity or both:

| procedure | clocks from the tester's edge to the verdict | what it catches |
|---|---|---|
| one polarity, test_neg low (the specification's test) | 291 | a count outside 154 to 166 at +1/4 full scale, from gain or offset |
| both polarities | 588 | also a gain error hidden by an offset of the opposite sign, such as +35 mV of offset with 15.6% gain loss, which counts 160 at +1/4 full scale and passes, but counts 106 at -1/4 |

test_en and test_neg pass two-flop synchronisers clocked on the falling edge. After test_en rises, or after the synchronised test_neg changes while test_en is high, the logic clears done, pass and shaped, waits 32 clocks, counts ones of bit (sampled on the falling edge) for 256 clocks, and then asserts done. The counter is held clear while test_en is low. rst_n is asynchronous and clears every register at once, so no verdict can show before a window has been counted. You can release it on any clock. If test_en is already high, as when you keep it high through power-up, the first count starts once the synchronisers have passed test_en, three falling edges after rst_n rises.

shaped screens the second integrator and has no margin, so no sign-off row holds it. A die whose second integrator is dead is a first-order loop, which still counts 160 and 96 and passes the window. A good die, however, can settle at a DC input into the evenly spread pattern of a first-order loop, and then gives exactly the bits of a dead one. In the model sweep at the measured excess delay, 0.3% of good dies read shaped = 0 and no dead second integrator reads 1 (the record Pass rule, from `make pass-rule` on the parameter files that the model bench wrote in the CI run of commit d48e797). Earlier transistor records made a longest run of exactly three at tt and slow_cold. In the CI run named under Results the testmode bench read shaped = 1 at both polarities at every corner. You decide what your test flow does with shaped. In sign-off a dead second integrator is caught where there is margin, by the model's x2 rms against the transistors' (row model_x2_rms, fault ib2_open_model under Faults).

## Decimation filter

The decimator, `rtl/decimator.sv`, turns the bitstream into 24-bit two's-complement words at 40 kS/s. Full scale (±0.9 V, an all-ones or all-zeros bitstream) sits at ±2^22, so a word is 2^22 · vin / 0.9 V, and the words saturate at the 24-bit limits rather than wrap. Every register takes the falling edge of clk, where bit is valid.

| stage | output rate | job |
|---|---|---|
| sinc4, decimating by 16 | 160 kS/s | 17-bit integrators and differences, whose zeros fall on the bands that fold into 0 to 10 kHz |
| 15-tap half-band FIR, decimating by 2 | 80 kS/s | rejects 70 to 90 kHz |
| 19-tap FIR, decimating by 2 | 40 kS/s | flat to 10 kHz with the sinc4 droop (-0.22 dB at 10 kHz) taken out, rejects from 30 kHz |

Both FIR stages share one multiplier-accumulator, which takes a mirrored pair of samples or a centre tap each clock, 20 steps for each word. The filter delays the signal by 430 clocks (168 us).

| port | direction | description |
|---|---|---|
| clk | in | the modulator's 2.56 MHz clock |
| rst_n | in | active low, taken on the falling edge; clears every register |
| bit_in | in | the bitstream |
| word[23:0] | out | the latest word, held for 64 clocks |
| word_valid | out | high for the one clock after each new word |

The taps come from `design/decimator.py`, which designs them, checks the budgets on the quantized response and writes `rtl/decimator_coefficients.svh` and `natdsm/decimator_coefficients.txt` (`make decimator-coefficients`). `natdsm/decimate.py` is the fixed-point reference, written from the arithmetic rules alone: every sum is exact, each FIR stage rounds half up, and the words saturate.

The decimator bench (`signoff sim signoff/natdsm.toml decimator --corner tt`, about two minutes) checks every word against the reference on full-scale, alternating, step, random and model bitstreams and measures the passband and stopband with tones on the ideal loop. In the CI run named under Results it gave 0.012 dB of ripple, 93.9 dB of attenuation for inputs from 30 kHz to 1.28 MHz that fold into the band (at 150 kHz) and 65.9 dB for inputs that land at 10 to 20 kHz in the words (at 60.5 kHz), which a stretch row prints and the pending list holds. The model bench also passes its -6 dBFS record through the RTL, and in the same run the words' SNDR differed from the bitstream's by 0.015, 0.019 and -0.001 dB at tt, slow_cold and fast_hot. The Icarus reset test of the decimator runs in the logic bench and adds to its reset_unknowns figure.

## Using the project

You need the following on the machine:
- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`, with Magic, netgen and KLayout for the drawn integrators.
- Verilator 5 for the real-number model and the test logic, Icarus Verilog for the logic's reset test, and Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow.
- Python 3.11 with the packages in `requirements.txt`. The project imports numpy, scipy, matplotlib, pytest, pydsm (delta-sigma simulation, used to cross-check the ideal loop) and pygmid (gm/ID look-ups). pydsm builds only with Debian's libopenblas-dev installed.

`.ci/run` installs all of these that a fresh machine lacks, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

To run the whole modulator at typical in test mode and converting a -6 dBFS 1 kHz sine, which builds the integrators' layouts, their merged netlists and the model first, prints the test-mode counts, the SQNDR, HD2 and HD3, and writes `build/demo/spectrum.png` (20 minutes and 69 CPU minutes on this machine's 8 cores, run once in a fresh clone of commit 3969839 with an empty HOME):

    make demo

To run the tests of the measurement, loop and sizing code:

    make test

Other targets: `make gmid` (gm/ID tables in `build/gmid`), `make sizes` (device tables), `make loop-sweep` (rewrites `doc/loop_sweep.md` from the OTA swing measured by `loop1` at slow_cold, which `natdsm/loop.py` records) `make crossings` (the block benches at slow_hot and fast_cold, recorded in `doc/crossings.md`), `make layout` (the integrators' GDS in `build/gds`, drawn by `layout/integrator1.tcl` and `layout/integrator2.tcl` with Magic's device generators and the procedures of `layout/draw.tcl`), `make netlist` (Magic's extraction of them with exact parallel copies merged by `natdsm/merge.py`, in `build/netlist`, which sign-off simulates), `make layout-png` (`doc/integrator1_layout.png` and `doc/integrator2_layout.png`), `make spectrum-png` (`doc/spectrum.png` from a sign-off run's sine records at tt), `make noise-plot` (`doc/noise_density.png`), `make model` (the real-number model in `build/model`), `make sndr-plot` (`doc/sndr_amplitude.png`, the bitstream's and the words' SNDR), `make words-plot` (`doc/words_spectrum.png`), `make pass-rule` (the model sweep in `doc/pass_rule.md`), `make decimator-coefficients` (the decimator's taps), `make decimator` (the decimator in Verilator, in `build/decimator`), `make flow` (the test logic through the OpenROAD flow) and `make signoff`.

## Documents

| file | contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, operating conditions, electrical characteristics over the corners, test procedure, model parameters and plots |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/loop_sweep.md | the a1/a2 sweep of the ideal loop (generated) |
| doc/crossings.md | the block benches at the crossings slow_hot and fast_cold (generated) |
| doc/pass_rule.md | the model sweep that sets the test logic's pass rule (generated) |
