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
| integrator1 | OTA1 (two-stage Miller, pfet_01v8_lvt pair, Miller Cc with zero-cancelling Rz, resistive-sensing CMFB), Rin and Rdac of 200 kOhm, C1 of six 1 pF MIM units a side |
| integrator2 | OTA2 at a quarter of OTA1's widths and currents, R2 of 800 kOhm, 800 kOhm bleed resistors, C2 of 1.5 pF |
| summer | Ra = 434 kOhm and Rb = 370 kOhm a side in res_high_po strips |
| comparator | clock buffer, StrongARM latch, NAND SR latch, output buffers |
| dac | two inverters on VREF, pfet_01v8_lvt in an n-well on VREF and nfet_01v8 |
| teststring | eight 2.5 kOhm res_high_po units from VREF, taps at 3/8 and 5/8, enable and tap switches |
| bias | PMOS diode on ibias, mirrors to 10 uA (ib1) and 2.5 uA (ib2) |

The top level is `top/natdsm.spice`; each cell is one subcircuit in `cells/`, with the reason for each device's size beside it. The sizes come from gm/ID tables of the kit's devices (`make gmid`) through the scripts `design/size_*.py`, and `tests/test_sizes.py` checks that the cells carry exactly the sizes that the scripts print.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input about VCMI = 0.45 V, ±0.9 V differential full scale; left open in test mode |
| clk | in | 2.56 MHz clock at VDD levels |
| test_en | in | test mode: the string turns on and its taps drive inp and inn |
| test_neg | in | test polarity: 0 for +1/4 full scale, 1 for -1/4 |
| vref | in | 0.9 V reference for the DAC and both output common modes |
| ibias | out | the board sinks 10 uA from this pin |
| bit | out | bitstream, ones density (1 + vin / 0.9 V) / 2, valid at the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |

The test logic (count, done and pass) is not built yet.

## Results

Every figure below is from the transistor schematic (every block as transistors, nothing ideal in the loop), from the whole sign-off run `signoff run signoff/natdsm.toml` that CI makes, at tt, slow_cold and fast_hot unless a row names fewer. Thermal noise is a .noise estimate.

RESULTS_TABLE

## Test mode

In test mode the string draws 45 uA from VREF and its taps, ±0.225 V differential about 0.45 V, drive the input resistors through switches, so the test covers the same path as a customer's input. The tester leaves inp and inn open. The ideal counts are 160 and 96 ones of 256, and the window is ±6 counts.

The test logic, still to be written, must follow these rules. test_en and test_neg pass two-flop synchronisers clocked on the falling edge, and the counter is cleared while test_en is low. After test_en rises, or after the synchronised test_neg changes, the logic clears done and pass, waits 32 clocks, counts ones of bit for 256 clocks, and then asserts done. pass is set only when the count lies in the window (154 to 166 at test_neg = 0, 90 to 102 at test_neg = 1) and the counted bits hold a run of three ones (test_neg = 0) or three zeros (test_neg = 1), which a first-order loop with a dead second integrator never makes at ±1/4. One polarity takes 290 clocks including the synchroniser. The tester must raise test_en at least 20 us after VDD reaches 90%, and must wait four clocks after changing test_neg before it polls done.

## Using the project

You need the following on the machine:
- `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt`. The project imports numpy, scipy, matplotlib, pytest, pydsm (delta-sigma simulation, used to cross-check the ideal loop) and pygmid (gm/ID look-ups). pydsm builds only with Debian's libopenblas-dev installed.

`.ci/run` installs all of these that a fresh machine lacks, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

To run the whole modulator at typical converting a -6 dBFS 1 kHz sine, which prints the test-mode counts and the SQNDR and writes `doc/spectrum.png` (about 15 minutes on four cores):

    make demo

To run the tests of the measurement, loop and sizing code:

    make test

Other targets: `make gmid` (gm/ID tables in `build/gmid`), `make sizes` (device tables), `make loop-sweep` (rewrites `doc/loop_sweep.md` from the OTA swing measured by `loop1` at slow_cold, which `natdsm/loop.py` records) and `make signoff`.

## Documents

| file | contents |
|---|---|
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/loop_sweep.md | the a1/a2 sweep of the ideal loop (generated) |
