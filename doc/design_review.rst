Design review
=============

The plan was reviewed twice before and during the first transistor version. Each finding below is a case that broke the plan, with the fix taken and the test or run that covers it. Findings R1 to R11 come from the first review, S1 to S5 from the second, D1 to D16 from the review of the first transistor version, E1 to E5 from the review of the plan for the drawn block, the model and the logic, F1 to F15 from the review of the drawn integrator1, the model and the test logic, and G1 to G5 from the review of the plan for the merged extraction, the test logic and the decimator. A finding that still waits for a part that is not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With both output common modes at 0.675 V, OTA2's PMOS input pair has no headroom at 1.62 V and -40 C, and NMOS CMFB amplifiers and the comparator sit at their threshold.
     - Serious
     - Output common mode at VREF (0.9 V), pfet_01v8_lvt input pairs, and 800 kOhm bleed resistors that move OTA2's input common mode to 0.45 V.
     - ``loop1`` and ``loop2`` print the worst Vds - Vdsat at every corner; rows ``saturation_integrator1`` and ``saturation_integrator2`` hold it at 50 mV or more.
   * - R2
     - At fast_hot the RC time constants fall to 0.8 of nominal and x2 swings past the OTA's range, so the clipped loop loses 10 to 20 dB.
     - Serious
     - tau1 = tau2 = 1.2 us, and a1/a2 chosen by an ideal-loop sweep clipped at the OTA's measured swing.
     - ``make loop-sweep`` (tau x0.73 to x1.24, delay 0 to 30% T) writes ``doc/loop_sweep.md``; the loop benches print the swing at every corner.
   * - R3
     - A pfet_01v8 DAC switch with its well on VDD has 0.9 V of gate drive and cannot carry the Rdac current at slow_cold.
     - Serious
     - pfet_01v8_lvt high switch in an n-well tied to VREF.
     - ``dac`` prints both on-resistances at every corner; rows ``dac_switch_high`` and ``dac_switch_low`` hold them at 2 kOhm or less.
   * - R4
     - A mode switch in series with Rin at the pins is cut off at slow_cold and distorts at mid-scale.
     - Serious
     - No switch remains in the signal path (see S3). The test taps reach the pins through switches that are off in normal operation.
     - ``teststring`` prints the off-state pin leakage at every corner, and row ``teststring_leakage`` holds it at 10 nA or less; rows ``teststring_tap_pos``, ``teststring_tap_neg``, ``teststring_cm`` and ``teststring_off_current`` hold the taps and the string's off current. The ``sine`` bench was run at slow_cold and fast_hot outside CI (see the README's results).
   * - R5
     - With a fixed bias current, gm/ID falls by a third from -40 C to 125 C, so a crossover set cold is too slow hot.
     - Serious
     - Crossover set at 125 C, phase margin checked cold.
     - ``loop1`` and ``loop2`` print the crossover at every corner; rows ``crossover_integrator1`` and ``crossover_integrator2`` hold it at 8 MHz or more.
   * - R6
     - In .noise the DAC is static, so both OTAs rail and the noise row measures a dead amplifier.
     - Serious
     - A servo in the bench only, from x2 to the input pins through a low-pass below 0.1 Hz.
     - ``noise`` prints ``op_error_mv`` and prints no noise figure when it exceeds 50 mV.
   * - R7
     - A die with a dead second integrator still counts 160 and 96.
     - Moderate
     - The test logic reports a run check (see S2), and start-up rows catch a dead or misbiased OTA2.
     - Planted fault ``ib2_open`` on row ``startup_x2_swing``, and the same patch as ``ib2_open_model`` on row ``model_x2_rms``, at every corner in the CI run named in the README. The run check is the output shaped, with no margin (D3, G2).
   * - R8
     - A test_en held high through power-up leaves the counter unknown.
     - Moderate
     - Counter cleared while test_en is low, two-flop synchronisers, test_en at least 20 us after the supply.
     - ``testmode`` raises test_en 20 us after the supply reaches 90%. The ``logic`` bench holds test_en high through power-up over eight random-reset seeds in Verilator, and its reset test in Icarus fails on any unknown output (row ``logic_reset``).
   * - R9
     - The comparator's input-dependent decision time moves every DAC edge.
     - Moderate
     - Regeneration time constant held at 100 ps or less.
     - Row ``comparator_regeneration``. The model takes the comparator's offset and delay law, t0 + tau·ln(VREF/|v|), from the parameter script's comparator deck at each corner.
   * - R10
     - The model's count agreement of 3 counts has no budget.
     - Moderate
     - Same stimulus and start for both, with the tap, switch and DAC resistances taken from block runs.
     - ``testmode`` runs the transistor record and the model with the same stimulus, entry time and windows; rows ``model_agreement_pos`` and ``model_agreement_neg`` hold the difference at 3 counts or less at every corner, and the rows of E4 compare x1 and x2.
   * - R11
     - One two-cycle record's SQNDR scatters over 8 dB.
     - Moderate
     - Four records at different phases, with their noise power averaged.
     - ``sine`` runs four records in parallel.
   * - S1
     - If OTA2's CMFB latches at a wrong level, x1 alone closes a first-order loop, the bit toggles, and start-up settles to the wrong level.
     - Serious
     - Start-up is judged against VREF and against the ideal loop's x2 swing, at every corner.
     - Rows ``startup_cm`` (50 mV at most) and ``startup_x2_swing`` (0.5 at least). The planted fault ``ib2_open`` fails ``startup_x2_swing`` at every corner in the CI run named in the README (ratios 0.105, 0.070 and 0.412 at tt, slow_cold and fast_hot, with both integrators extracted). With the schematic integrator1, fast_hot had passed at 0.62, where the unbiased OTA2 runs on leakage; the margin there is still thin, and the same dead x2 fails ``model_x2_rms`` at every corner (fault ``ib2_open_model``).
   * - S2
     - A die with a dead x2 gets pass = 1 because pass is defined by the count window alone.
     - Serious
     - pass requires the count window and the run check together: three ones in a row at +1/4, three zeros in a row at -1/4.
     - Rule written in the README's test-mode section and built in ``rtl/testcount.sv``. In the CI run named in the README, ``testmode`` on the extracted integrator1 gave longest runs (``run_pos``, ``run_neg``) of 3 at tt and slow_cold and 4 at fast_hot, at both polarities, and the logic's pass was 1 at every corner. The model sweep in ``doc/pass_rule.md`` shows that the check has no margin (D3).
   * - S3
     - The test taps drove OTA1 through Rtest, so a die with an open Rin or a dead Rin switch passed.
     - Serious
     - Rtest and the mode switches removed. In test mode the taps are switched onto inp and inn and drive Rin; the tester leaves the pins open.
     - Planted fault ``rin_open`` (an open contact in one Rin segment) fails ``testmode_pos``.
   * - S4
     - After test_neg changes, done and pass still show the previous polarity's result for a few clocks.
     - Moderate
     - done and pass clear when the synchronised test_neg changes; the tester waits four clocks before polling done; one polarity takes 290 clocks with the synchroniser.
     - Rule written in the README's test-mode section. The ``logic`` bench changes test_neg and drops test_en in the middle of a count and requires done and pass cleared within four clocks (row ``logic_bench``); the planted fault ``testcount_no_restart`` fails it.
   * - S5
     - A 400 kOhm summer with its strip capacitance adds about 40 ns of delay that the model leaves out.
     - Moderate
     - Ra || Rb = 200 kOhm in four strips a leg, so the kit's strip capacitance is spread along it; the delay sweep runs to 30% T.
     - ``summer`` prints the 50% delay into the comparator at every corner. The model takes the summer's weights and pole from the parameter script at each corner.
   * - D1
     - The standard-threshold ibias diode put the pin at 0.27 V at slow_cold, so a board sink with 0.3 V of compliance halved every OTA current.
     - Serious
     - pfet_01v8_lvt input diode and copy (33.12/4). The benches sink ibias through a sink whose current falls off below about 0.3 V.
     - ``bias`` prints ``ibias_v`` at every corner; project row ``bias_pin`` holds it at 0.4 V or more. ``make crossings`` records it at slow_hot and fast_cold.
   * - D2
     - ``phase_margin`` wrapped the phase, so a loop at -186 degrees read 354 degrees and an inverted loop 245 degrees, and both passed.
     - Serious
     - The phase is unwrapped over the sweep. A loop whose low-frequency phase is more than 90 degrees from zero, or whose margin is at or below 0 or above 180 degrees, is refused.
     - ``tests/test_measure.py``: a -10 degree loop, an inverted loop and a 200 degree loop must fail, and a two-pole loop must read 45 degrees.
   * - D3
     - The run-of-three check has no margin on a good die.
     - Serious
     - The statistic and its threshold are chosen on the model. The best rule found, at least one run of three of the majority bit in the 287 judged clocks, still fails 0.1 to 0.3% of good dies and passes 27 to 30% of dead-x2 dies in the sweep, because a good die can settle into the first-order loop's own pattern. The item stays open.
     - ``make pass-rule`` writes ``doc/pass_rule.md`` (model sweep at every corner); three attempts are in ``doc/design_notes.md``; ``testcount`` in ``signoff/pending``.
   * - D4
     - At slow_hot OTA2's CMFB tail had 36 mV of saturation margin and both crossovers sat near 8 MHz, because Cc was sized at fast_hot.
     - Serious
     - Cc sized at slow_hot (0.91 pF in OTA1, 0.23 pF in OTA2, since raised to 0.99 and 0.25 pF beside a larger Rz, as the design notes record). OTA2's CMFB tail and its diode keep OTA1's widths at a quarter of the current.
     - ``make crossings`` runs the block benches at slow_hot and fast_cold and writes ``doc/crossings.md``, failures included.
   * - D5
     - offset, testmode, tone and startup ran at the default trtol with no breakpoints, where the latch can be held metastable and a bit read late.
     - Serious
     - Every whole-modulator deck includes ``benches/breakpoints.spice`` (trtol = 2, breakpoints after each rising clock edge), and every post script refuses a record with a decision more than 20 ns late, through one shared function.
     - ``tests/test_bench.py``. Each bench prints ``decision_max_ns``.
   * - D6
     - The loop sweep and the pydsm cross-check took the band to bin 32 of 16,384 clocks, which is OSR 256.
     - Serious
     - The band bin is derived from the record length and OSR 128 in one function, ``measure.band_bin``.
     - ``tests/test_measure.py`` and ``tests/test_loop_sweep.py`` fail on the OSR 256 band. ``doc/loop_sweep.md`` was rerun and a1/a2 = 0.85 stays.
   * - D7
     - The tt sine records showed HD2 at -85 dBc.
     - Moderate
     - The bit pin had its DAC drive's 50 fF load, so the p-side DAC switched with rise and fall delays unlike the n side's. The resulting error grows with the number of transitions, which is an even function of the input. The pin now has its own buffer (see D12).
     - Sine bench at tt on the schematic, before and after: bin 4 from -84.7 to -98.7 dBc, SQNDR from 81.18 to 84.39 dB (see ``doc/design_notes.md``).
   * - D8
     - The noise bench only printed when the poly resistors made too little noise.
     - Minor
     - The bench quits, and gives no figure, when one Rin leg alone makes less than half its 4kTR.
     - ``noise`` prints the leg's noise against 4kTR at every corner.
   * - D9
     - The spectrum PNG put a -6 dBFS tone near -9.5 dBFS.
     - Minor
     - The plot scales the Hann spectrum so that a sine's peak bin reads its amplitude.
     - ``tests/test_plot_spectrum.py``.
   * - D10
     - ``make test`` stopped at ``import numpy`` on a fresh Python.
     - Minor
     - ``make test``, ``make demo`` and the gm/ID tables depend on a stamp target that installs ``requirements.txt`` (and libopenblas-dev).
     - ``make test`` in ``.ci/run``.
   * - D11
     - loop1, loop2 and noise connected the summer uncrossed, loaded the comparator with 20 fF, and left out the top-level wire loads.
     - Minor
     - The three benches load the integrators with the crossed summer, the comparator cell in evaluation, and the top level's own ``wires`` subcircuit.
     - ``loop1``, ``loop2`` and ``noise`` at every corner.
   * - D12
     - The bit pin was also the DAC's drive node.
     - Minor
     - The comparator drives the DAC and the pin from separate buffers, with a matched dummy on the other latch output.
     - ``comparator`` bench, and the sine bench of D7.
   * - D13
     - The offset was -13.1 / +11.3 mV at slow_cold against 15 mV.
     - Moderate
     - OTA1's input pair sets about three quarters of the offset variance (10.9 mV um over 160 um2, doubled by the noise gain), and the fixed-load degeneration resistors most of the rest. A DC deck of OTA1 gave a sigma of 2.7 to 2.9 mV at the input over 20 samples, where the loop bench had measured 4.1 mV. Late decisions in the offset bench (D5) are the likely cause of the difference.
     - ``offset`` at every corner with the time-step settings of D5, on the extracted integrator1: -8.68 / +8.29 mV at worst (fast_hot), inside the ±12 mV aimed at. The runs are recorded in ``doc/design_notes.md``.
   * - D14
     - Comments disagreed with their own benches.
     - Minor
     - The comparator's tail comment no longer states a current, the teststring's states the 0.70 nA that its bench measures, and the summer's states a delay near 5 ns.
     - None. The comments were compared with the bench figures by reading.
   * - D15
     - The Makefile listed ``crossings`` with no recipe.
     - Minor
     - ``make crossings`` runs ``design/crossings.py``.
     - ``doc/crossings.md``.
   * - D16
     - Rin, Rdac and both Miller Rz were res_high_po at w = 1.00 um, which is not a width that the kit offers.
     - Minor
     - Rin and Rdac at 1.41 um (four 215.56 um segments), Rz at 0.69 um, from the sizing script.
     - ``tests/test_sizes.py``.
   * - E1
     - Benches and faults named devices inside the drawn integrator1, which extraction renumbers.
     - Serious
     - integrator1 and integrator2 have their OTA outputs (otap, otan) and feedback side (x1p, x1n) as separate ports, joined at the top level. loop1 opens the loop there and takes saturation margins from copies of the kit devices biased at labelled nets. noise checks the poly noise on one Rin leg of kit devices alone. ``rin_open`` becomes the layout fault, and ``ib2_open`` was regenerated for the new top-level line.
     - ``loop1``, ``loop2`` and ``noise`` at every corner, loop1 and noise on the extracted integrator1, in the CI run named in the README.
   * - E2
     - The testmode bench cannot get the model's parameters.
     - Serious
     - One parameter script, ``natdsm/params.py``, that measures every parameter through the blocks' ports in four ngspice runs, shared by the model and testmode benches.
     - ``model`` and ``testmode`` print the parameter file at every corner; ``tests/test_params.py``.
   * - E3
     - The pass rule is never judged on transistors.
     - Serious
     - testcount runs through d_cosim in the transistor testmode bench. Rows hold pass at 1 for both polarities, done, and the logic's count against the waveform's, at every corner, and pass is now the count against its window (G2), so the dead-x2 fault ``ib2_open_model`` aims at ``model_x2_rms``. No row holds shaped, because the screen has no margin (D3).
     - ``testmode`` at every corner; fault ``ib2_open_model``.
   * - E4
     - The count agreement cannot fail for anything that sets SNDR.
     - Serious
     - testmode runs the model on the same windows and prints the count errors (rows ``model_agreement_pos`` and ``_neg``) and x1 and x2 rms and peak on both, with project rows on the rms differences. The sine bench runs the model on its four records with the same stimulus and prints both SQNDRs.
     - ``testmode`` at every corner; ``sine`` at tt (row ``sine_model_agreement``).
   * - E5
     - CI time is set by the longest record, not the row order.
     - Serious
     - The lock orders the rows longest first. ``.ci/run`` starts the integrator1 configuration beside natdsm's.
     - The clean-clone CI run named in the README took 106 minutes against the 30 aimed at, set by the extracted integrator1's cost per clock; ``ci_time`` stays in ``signoff/pending`` with the analysis in ``doc/design_notes.md``.
   * - F1
     - CI ran 104 to 106 minutes, because the extracted integrator1 gave each of its 101 fingers and 34 dummies its own instance and each whole-modulator clock cost 0.56 s against 0.21 s on the schematic.
     - Serious
     - ``make netlist`` merges exact parallel copies of Magic's extraction into one instance with ``m=N mult=N`` (117 MOSFETs into 27 on the redrawn cell), and the cell's ``extracted`` key in both configurations points at it, so LVS and pex judge it.
     - ``tests/test_extraction.py``; the side-by-side runs of loop1 at every corner and of startup, noise and offset (20 seeds) at tt in ``doc/design_notes.md`` (Drawn integrator1); the CI time in the README.
   * - F2
     - Every n net of integrator1 was drawn longer than its p twin (otan 153.9 against otap 132.9 fF, sfn 57.9 against sfp 39.9 fF), because the trunk channel put p nets first and n nets last.
     - Serious
     - The cell is a mirror about its axis. Twin trunks sit at ±x in one table and span the union of both, and each bar's nets are in mirrored order.
     - ``balance`` in ``signoff/integrator1.toml`` (rows ``balance_large``, ``balance_small`` and ``balance_coupling``), in the CI run named in the README; ``tests/test_extraction.py``.
   * - F3
     - The input pair had no substrate tap within 15 um, and its well sat 3 um from the output stage's n-well.
     - Serious
     - A p+ ring on vss (psd, li and met1) 1 um outside the pair's n-well. The output stage's n-well is now 59.2 um away.
     - DRC and LVS of ``signoff/integrator1.toml`` in the CI run named in the README, and ``doc/integrator1_layout.png``.
   * - F4
     - The test logic's flow accepted an infinite slack (1e39) when the clock port was not found.
     - Serious
     - The flow's report reader refuses a slack that is not finite or exceeds a period, a clock that misses a register, and any check_setup warning (unconstrained endpoints, unclocked registers, inputs without a delay).
     - ``tests/test_flow.py`` (a report made with the clock's port left out, and edited reports); the ``flow`` bench in the CI run named in the README.
   * - F5
     - Power-up with test_en high showed a false verdict (done and pass high, count 171 until clock 302).
     - Serious
     - testcount has an asynchronous active-low rst_n that clears every register, so no verdict shows before a window has been counted. The logic bench checks done, pass, shaped and count at every clock from power-up against an event reference, with test_en high through power-up and 32 random-reset seeds.
     - ``logic`` bench (row ``logic_bench``), cases "test_en high through power-up" for seeds 1 to 32, and its Icarus reset test (row ``logic_reset``), cases "test_en high through power-up" and "rst_n low only after 8 free clocks", in the CI run named in the README.
   * - F6
     - pass rejects 0.7% of good dies, because its second-integrator screen has no margin.
     - Serious
     - pass is the count against its window. The run-of-three screen is its own output, shaped, which the testmode bench prints for each polarity and no row holds.
     - ``logic`` bench, cases "window" at both edges of both windows and "model dead x2" (pass 1 with a dead x2); rows ``testmode_logic_pass_pos`` and ``testmode_logic_pass_neg`` at every corner, with ``logic_shaped_pos`` and ``logic_shaped_neg`` printed, in the CI run named in the README. The attempts at a screen with margin are in ``doc/design_notes.md``.
   * - F7
     - The testmode comparison sets a noisy model against noiseless transistors.
     - Serious
     - The testmode bench runs the quiet copy of the parameter file, as the sine bench does, and the x1 and x2 rms rows are tightened from 8 and 25% to 6 and 20%.
     - ``model_x1_rms`` and ``model_x2_rms`` of the ``testmode`` bench at every corner in the CI run named in the README.
   * - F8
     - C1 sat far from the input pair, with 194 to 242 um of metal4 virtual-ground wire over the first-stage loads, on 50,554 um2.
     - Moderate
     - C1 is drawn as a 2 x 3 array on each side of the input pair, Rin, Rdac and the sensing resistors are folded, and the cell is 34,887 um2.
     - ``signoff/integrator1.toml`` (figure ``integrator1.area_um2``) in the CI run named in the README; the C1 arrangement is explained in ``doc/design_notes.md``.
   * - F9
     - Every Rinn strip touched an Rdacp strip, no Rinp strip touched a DAC strip, and the sensing strips alternated with no end dummies.
     - Moderate
     - Rin and Rdac are ordered Rdacp Rinp Rinn Rdacn and mirrored in the next group. The sensing array is common-centroid (p n n p n p p n) with a dummy at each end.
     - LVS and the ``balance`` rows of ``signoff/integrator1.toml`` (each chain node's pair is printed) in the CI run named in the README.
   * - F10
     - The model agreement rows pass realistic parameter errors, such as a 7% short tau or a DAC level 6% high.
     - Moderate
     - The model replays a file of the transistors' bit, x1 and x2 in place of its comparator, with its state set onto the transistors' every 16 clocks. The first replay showed the model's integrators lagging too little, so each pole now sits at the integrator's measured lag. A 5% long tau is replayed beside the measured parameters in every run.
     - ``replay_x1``, ``replay_x2``, ``replay_x1_tau_long`` and ``replay_x2_tau_long`` (``testmode`` bench, every corner) and ``sine_replay_x1`` and ``sine_replay_x2`` (``sine`` bench, tt) in the CI run named in the README; ``tests/test_replay.py``; the other parameter errors are in ``doc/design_notes.md``.
   * - F11
     - The model averages the comparator's and the DAC's rising and falling delays, so it cannot make distortion.
     - Moderate
     - The model takes the comparator's t0 and the DAC's delay for each edge of the bit. At tt the two edges reach the DAC within 1 ps of each other, and the four short records cannot show harmonics below their quantization noise in one bin.
     - ``sine`` at tt prints ``hd2_dbc``, ``hd3_dbc``, ``model_hd2_dbc`` and ``model_hd3_dbc`` in the CI run named in the README; ``tests/test_params.py`` (delays of each edge).
   * - F12
     - The logic bench never drives the edges of the judged span, so three known mutants pass.
     - Moderate
     - The logic bench scripts, for each polarity, runs of three at phases 1 to 3, 29 to 33 and 285 to 287 of the judged span, pin moves in the wait, on the last clock and one clock after, one-clock pulses on each pin and both pins moving on one clock. Every clock is checked against an event reference written apart from the RTL. The three mutants are kept as planted faults.
     - ``logic`` bench, cases "run of three at phases ...", "test_neg changed at phase 287" and "one-clock ... pulse"; faults ``testcount_window_runs``, ``testcount_last_run`` and ``testcount_last_restart`` (row ``logic_bench``) in the CI run named in the README.
   * - F13
     - Small inputs make harmonics (-53 to -57 dBc at -40 dBFS on the model).
     - Moderate
     - Measured through the decimation filter; dither and the third-order loop are open. Through the decimator the model shows -52 to -54 dBc at -40 dBFS, -26 to -29 dBc at -60 dBFS, and a -80 dBFS sine 40 to 96 dB down.
     - The ``model`` bench's sensor figures at every corner in the CI run named in the README (tables in the datasheet, Decimated words); ``tests/test_sensor.py``. The remedy stays as ``small_input_tones`` in ``signoff/pending``.
   * - F14
     - Under 300 clocks holds for one polarity only; two take 588.
     - Minor
     - The README and the datasheet give both procedures, one polarity in 291 clocks and both in 588, and what each catches.
     - The Test mode sections of the README and the datasheet.
   * - F15
     - ``make demo`` stopped on a fresh clone for want of the layout, and wrote the committed ``doc/spectrum.png``.
     - Minor
     - ``make demo`` builds the layout, the merged netlist and the model, and writes its plot to ``build/demo/spectrum.png``. ``make spectrum-png`` redraws the committed plot from a sign-off run.
     - ``make demo`` in a fresh clone with an empty HOME, timed in the README.
   * - G1
     - A merge that keeps one copy's junction areas gives N times the junction or none of it.
     - Serious
     - The merge writes each net's summed areas and perimeters divided by N and refuses any change of a net's total m x area or m x perimeter.
     - ``tests/test_extraction.py`` (a case with unequal and flipped copies, and a keep-first-copy merge that must fail); loop1's loop gain merged against unmerged at every corner in ``doc/design_notes.md`` (Drawn integrator1).
   * - G2
     - With pass as the window, a dead x2 passes.
     - Serious
     - The dead-x2 fault ``ib2_open_model`` aims at ``model_x2_rms``, where a dead x2 sits far from its bound. shaped is printed and gates nothing.
     - Fault ``ib2_open_model`` (row ``model_x2_rms`` of the ``testmode`` bench) in the CI run named in the README. Planted in a copy at tt, it gave 631.1% against the 20% bound, while pass read 1 at both polarities.
   * - G3
     - sinc3 by 16 gives only 70.6 dB on the bands that fold at the first decimation.
     - Serious
     - sinc4 by 16, then a 15-tap half-band and a 19-tap droop-compensating FIR (``rtl/decimator.sv``), with taps designed and checked on their quantized response by ``design/decimator.py``. Inputs from 30 kHz to 1.28 MHz that fold into 0 to 10 kHz are held at 90 dB. Those landing at 10 to 20 kHz reach about 66 dB with these tap counts (``doc/design_notes.md``, Decimation filter).
     - ``decimator_stopband`` and ``decimator_ripple`` (tones on the ideal loop's bitstream, 93.9 dB and 0.012 dB in the decimator bench at tt), the stretch row ``decimator_stopband_unfolded``, and ``decimator_sndr_loss`` at every corner.
   * - G4
     - Full scale at ±2^23 overflows 24 bits.
     - Serious
     - Full scale at ±2^22, and the words saturate at the 24-bit limits.
     - ``decimator_bench`` (all-ones, all-zeros and full-scale step words equal to the reference, settled at ±2^22, the step's peak inside 24 bits) and ``tests/test_decimate.py`` (saturation with three times the final gain).
   * - G5
     - One polarity misses a gain error hidden by an offset.
     - Moderate
     - The README and the datasheet give the one-polarity and the two-polarity test with what each catches.
     - The Test mode sections of the README and the datasheet.
