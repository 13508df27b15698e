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
| integrator2 | OTA2 at a quarter of OTA1's widths and currents (the CMFB tail keeps OTA1's width), R2 of 800 kOhm, 800 kOhm bleed resistors, C2 of 1.5 pF |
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
| count[8:0] | out | test logic: ones counted in the last test window |
| done | out | test logic: the window has been counted |
| pass | out | test logic: the count lies in its window and the second-integrator check holds |

The test logic, `rtl/testcount.sv`, is a standard-cell block on sky130_fd_sc_hd, clocked by clk and fed by bit, test_en and test_neg.

## Results

The figures below come from one CI run: `.ci/run` in a clean clone of commit ef1a32f with an empty HOME, started on 23 December 2026, which ended SIGNOFF PASS for both configurations with the items of `signoff/pending` printed. The corners are those of the specification: tt (tt, 1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The netlist column says what was simulated. Every whole-modulator bench, loop1 and noise use integrator1 extracted from its layout (capacitance only) with every other block as a transistor schematic, loop2's amplifier is the integrator2 schematic, and the block benches (dac, comparator, summer, bias, teststring) are schematics. The model rows run the real-number model with parameters measured at the corner on the extracted integrator1, and the logic rows run the test logic in Verilator, Icarus and the OpenROAD flow. The noise row is a .noise estimate at 125 C with each corner's process and supply. The offset row gives mean - 3 sigma / mean + 3 sigma of 20 mismatch samples. Stretch rows are left out. `doc/datasheet.md` gives the same results as electrical characteristics.

| row | limit | tt | slow_cold | fast_hot | unit | bench | netlist |
|---|---|---|---|---|---|---|---|
| sine_tt | ≥ 76 | 86.42 |  |  | dB | sine | extracted integrator1 |
| tone_gain | -0.5 to 0.5 | -0.004 | 0.002 | -0.008 | dB | tone | extracted integrator1 |
| testmode_pos | 154 to 166 | 159 | 159 | 160 | ones of 256 | testmode | extracted integrator1 |
| testmode_neg | 90 to 102 | 97 | 97 | 97 | ones of 256 | testmode | extracted integrator1 |
| offset | -15 to 15 | -8.101 / 7.662 | -8.182 / 7.874 | -8.683 / 8.287 | mV | offset | extracted integrator1 |
| model_agreement_pos | ≤ 3 | 1 | 1 | 0 | counts | testmode | extracted integrator1 |
| model_agreement_neg | ≤ 3 | 1 | 1 | 1 | counts | testmode | extracted integrator1 |
| sndr | ≥ 72 | 82.01 | 82.37 | 82.13 | dB | model, parameters from the extracted integrator1 | model |
| noise | ≤ 30 | 19.25 | 19.43 | 19.29 | uVrms | noise | extracted integrator1 |
| pm_integrator1 | ≥ 55 | 64.59 | 72.34 | 57.83 | deg | loop1 | extracted integrator1 |
| pm_integrator1_cm | ≥ 45 | 61.01 | 64.14 | 56.91 | deg | loop1 | extracted integrator1 |
| pm_integrator2 | ≥ 50 | 66.95 | 75.56 | 59.42 | deg | loop2 | schematic integrator2 |
| pm_integrator2_cm | ≥ 45 | 51.16 | 49.33 | 51.3 | deg | loop2 | schematic integrator2 |
| startup | ≤ 20 | 2.534 | 2.546 | 2.919 | us | startup | extracted integrator1 |
| power | ≤ 400 | 238 |  |  | uW | power | extracted integrator1 |
| logic_bench | ≤ 0 | 0 |  |  | failures | logic | logic |
| logic_reset | ≤ 0 | 0 |  |  | outputs | logic | logic |
| flow_route | ≤ 0 | 0 |  |  | violations | flow | logic |
| flow_setup_slow | ≥ 0 | 4.340 |  |  | ns | flow | logic |
| flow_hold_slow | ≥ 0 | 0.618 |  |  | ns | flow | logic |
| flow_setup_fast | ≥ 0 | 7.705 |  |  | ns | flow | logic |
| flow_hold_fast | ≥ 0 | 0.1822 |  |  | ns | flow | logic |
| startup_cm | ≤ 50 | 8.81 | 10.64 | 14.48 | mV | startup | extracted integrator1 |
| startup_x2_swing | ≥ 0.5 | 0.854 | 0.585 | 1.124 | ratio | startup | extracted integrator1 |
| sine_model_agreement | -3 to 3 | -1.65 |  |  | dB | sine | model and extracted integrator1 |
| testmode_logic_pass_pos | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrator1 |
| testmode_logic_pass_neg | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrator1 |
| testmode_logic_done | ≥ 1 | 1 | 1 | 1 | flag | testmode | extracted integrator1 |
| testmode_logic_count_pos | ≤ 0 | 0 | 0 | 0 | counts | testmode | extracted integrator1 |
| testmode_logic_count_neg | ≤ 0 | 0 | 0 | 0 | counts | testmode | extracted integrator1 |
| model_x1_rms | ≤ 8 | 0.669 | 2.178 | 2.413 | % | testmode | extracted integrator1 |
| model_x2_rms | ≤ 25 | 8.878 | 13.67 | 0.86 | % | testmode | extracted integrator1 |
| crossover_integrator1 | ≥ 8 | 10.96 | 12.74 | 9.607 | MHz | loop1 | extracted integrator1 |
| crossover_integrator2 | ≥ 8 | 11.91 | 13.59 | 10.67 | MHz | loop2 | schematic integrator2 |
| gain_integrator1 | ≥ 60 | 76.91 | 79.99 | 66.87 | dB | loop1 | extracted integrator1 |
| gain_integrator2 | ≥ 60 | 73.21 | 76.72 | 63.24 | dB | loop2 | schematic integrator2 |
| saturation_integrator1 | ≥ 50 | 95.86 | 80.16 | 58.08 | mV | loop1 | extracted integrator1 |
| saturation_integrator2 | ≥ 50 | 177.2 | 141.9 | 64.03 | mV | loop2 | schematic integrator2 |
| bias_pin | ≥ 0.4 | 1.108 | 0.7599 | 1.501 | V | bias | schematic |
| dac_switch_high | ≤ 2000 | 665.2 | 898.6 | 594.9 | ohm | dac | schematic |
| dac_switch_low | ≤ 2000 | 635.3 | 641.3 | 680.7 | ohm | dac | schematic |
| comparator_regeneration | ≤ 100 | 52.28 | 60.35 | 50.22 | ps | comparator | schematic |
| summer_delay | ≤ 15 | 4.17 | 5.018 | 3.442 | ns | summer | schematic |
| comparator_delay | ≤ 15 | 1.095 | 1.67 | 0.903 | ns | comparator | schematic |
| teststring_tap_pos | 218.25 to 231.75 | 222.03 | 221.90 | 221.95 | mV | teststring | schematic |
| teststring_tap_neg | -231.75 to -218.25 | -222.02 | -221.90 | -221.96 | mV | teststring | schematic |
| teststring_cm | 440 to 460 | 451.40 | 451.11 | 451.89 | mV | teststring | schematic |
| teststring_leakage | ≤ 10 | 0.0024 | 0.0018 | 0.70 | nA | teststring | schematic |
| teststring_off_current | ≤ 100 | 0.011 | 0.0045 | 2.29 | nA | teststring | schematic |

integrator1 signed off on its own (`signoff/integrator1.toml`, kind analog) with zero DRC errors in KLayout and Magic, an LVS match in netgen, an area of 50,554 um2 and 2,396 fF of extracted wiring capacitance. Its phase-margin row read 64.59, 72.34 and 57.83 degrees at tt, slow_cold and fast_hot.

Each planted fault was caught in that run:

| fault | patch | row that fails |
|---|---|---|
| ib2_open | OTA2's bias net misspelt, a dead second integrator | startup_x2_swing (ratio 0.102, 0.070 and 0.474 at tt, slow_cold and fast_hot) |
| ib2_open_pass | the same | testmode_logic_pass_pos (pass read 0 at every corner, with counts of 159 to 160 and 97) |
| rin_contact | one Rin segment's contact left out of the layout script | lvs (integrator1) |
| c2_unscaled | C2 drawn as C1's six 1 pF units, so tau2 is four times too long | sndr |
| testcount_no_restart | the test logic restarts only when test_en rises | logic_bench |

The CI run took 106 minutes on this machine's 8 cores, against the 30 minutes aimed at; the run of commit 35d26b2 before it took 104 minutes and 582 minutes of CPU. The critical path is the four sine records with the extracted integrator1, which ran about 82 minutes each on one thread beside the 60 offset runs and the other benches, followed by 19 minutes of faults. `doc/design_notes.md` gives the per-clock cost of the extracted cell, which sets this time.

## Test mode

In test mode the string draws 45 uA from VREF and its taps, ±0.225 V differential about 0.45 V, drive the input resistors through switches, so the test covers the same path as a customer's input. The tester leaves inp and inn open. The ideal counts are 160 and 96 ones of 256, and the window is ±6 counts.

test_en and test_neg pass two-flop synchronisers clocked on the falling edge, and the counter is cleared while test_en is low. After test_en rises, or after the synchronised test_neg changes, the logic clears done and pass, waits 32 clocks, counts ones of bit for 256 clocks, and then asserts done, 290 clocks after the pin change. pass is set when the count lies in the window (154 to 166 at test_neg = 0, 90 to 102 at test_neg = 1) and the 287 judged clocks (the wait and the window) hold at least one run of three or more of the majority bit (ones at test_neg = 0, zeros at test_neg = 1). The tester must raise test_en at least 20 us after VDD reaches 90%, and must wait four clocks after changing test_neg before it polls done.

The second-integrator check has no margin. A second-order loop at a DC input can settle into the evenly spread pattern of a first-order loop, and then gives the bits of a die whose second integrator is dead. `doc/pass_rule.md` has the model sweep (at the measured excess delay 0.7% of good dies fail and no dead x2 passes, and a dead x2 passes once the excess delay reaches 20% of a period), and `doc/design_notes.md` the three rules tried.

## Using the project

You need the following on the machine:
- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`, with Magic, netgen and KLayout for the drawn integrator1.
- Verilator 5 for the real-number model and the test logic, Icarus Verilog for the logic's reset test, and Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow.
- Python 3.11 with the packages in `requirements.txt`. The project imports numpy, scipy, matplotlib, pytest, pydsm (delta-sigma simulation, used to cross-check the ideal loop) and pygmid (gm/ID look-ups). pydsm builds only with Debian's libopenblas-dev installed.

`.ci/run` installs all of these that a fresh machine lacks, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

To run the whole modulator at typical in test mode and converting a -6 dBFS 1 kHz sine, which builds integrator1's layout, its merged netlist and the model first, prints the test-mode counts, the SQNDR, HD2 and HD3, and writes `build/demo/spectrum.png` (DEMO_TIME in a fresh clone with an empty HOME):

    make demo

To run the tests of the measurement, loop and sizing code:

    make test

Other targets: `make gmid` (gm/ID tables in `build/gmid`), `make sizes` (device tables), `make loop-sweep` (rewrites `doc/loop_sweep.md` from the OTA swing measured by `loop1` at slow_cold, which `natdsm/loop.py` records) `make crossings` (the block benches at slow_hot and fast_cold, recorded in `doc/crossings.md`), `make layout` (integrator1's GDS in `build/gds`, drawn by `layout/integrator1.tcl` with Magic's device generators), `make netlist` (Magic's extraction of it with exact parallel copies merged by `natdsm/merge.py`, in `build/netlist`, which sign-off simulates), `make layout-png` (`doc/integrator1_layout.png`), `make spectrum-png` (`doc/spectrum.png` from a sign-off run's sine records at tt), `make noise-plot` (`doc/noise_density.png`), `make model` (the real-number model in `build/model`), `make sndr-plot` (`doc/sndr_amplitude.png`), `make pass-rule` (the model sweep in `doc/pass_rule.md`), `make flow` (the test logic through the OpenROAD flow) and `make signoff`.

## Documents

| file | contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, operating conditions, electrical characteristics over the corners, test procedure, model parameters and plots |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/loop_sweep.md | the a1/a2 sweep of the ideal loop (generated) |
| doc/crossings.md | the block benches at the crossings slow_hot and fast_cold (generated) |
| doc/pass_rule.md | the model sweep that sets the test logic's pass rule (generated) |
