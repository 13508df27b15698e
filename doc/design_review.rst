Design review
=============

The plan was reviewed twice before and during the first transistor version. Each finding below is a case that broke the plan, with the fix taken and the test or run that covers it. Findings R1 to R11 come from the first review, S1 to S5 from the second. A finding that still waits for a part that is not built stands in ``signoff/pending``.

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
     - ``teststring`` prints the off-state pin leakage at every corner; the ``sine`` bench was run at slow_cold and fast_hot outside CI (see the README's results).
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
     - Planted fault ``ib2_open``; rows ``startup_cm`` and ``startup_x2_swing``. The logic is pending.
   * - R8
     - A test_en held high through power-up leaves the counter unknown.
     - Moderate
     - Counter cleared while test_en is low, two-flop synchronisers, test_en at least 20 us after the supply.
     - ``testmode`` raises test_en 20 us after the supply reaches 90%. The logic and its reset test are pending.
   * - R9
     - The comparator's input-dependent decision time moves every DAC edge.
     - Moderate
     - Regeneration time constant held at 100 ps or less.
     - Row ``comparator_regeneration``. The model's delay law is pending.
   * - R10
     - The model's count agreement of 3 counts has no budget.
     - Moderate
     - Same stimulus and start for both, with the tap, switch and DAC resistances taken from block runs.
     - Pending with the model.
   * - R11
     - One two-cycle record's SQNDR scatters over 8 dB.
     - Moderate
     - Four records at different phases, with their noise power averaged.
     - ``sine`` runs four records in parallel.
   * - S1
     - If OTA2's CMFB latches at a wrong level, x1 alone closes a first-order loop, the bit toggles, and start-up settles to the wrong level.
     - Serious
     - Start-up is judged against VREF and against the ideal loop's x2 swing, at every corner.
     - Rows ``startup_cm`` (50 mV at most) and ``startup_x2_swing`` (0.5 at least). The planted fault ``ib2_open`` fails them at tt and slow_cold; at fast_hot the unbiased OTA2 runs on leakage and passes (31 mV, 0.62), which is listed.
   * - S2
     - A die with a dead x2 gets pass = 1 because pass is defined by the count window alone.
     - Serious
     - pass requires the count window and the run check together: three ones in a row at +1/4, three zeros in a row at -1/4.
     - Rule written in the README's test-mode section. ``testmode`` prints ``run_pos`` and ``run_neg``, the longest runs that the check looks at; its post script, run again on the transistor records of the CI run named in the README (schematic), gave 3 at tt and slow_cold and 4 at fast_hot, at both polarities. The logic and the check on the model are pending.
   * - S3
     - The test taps drove OTA1 through Rtest, so a die with an open Rin or a dead Rin switch passed.
     - Serious
     - Rtest and the mode switches removed. In test mode the taps are switched onto inp and inn and drive Rin; the tester leaves the pins open.
     - Planted fault ``rin_open`` (an open contact in one Rin segment) fails ``testmode_pos``.
   * - S4
     - After test_neg changes, done and pass still show the previous polarity's result for a few clocks.
     - Moderate
     - done and pass clear when the synchronised test_neg changes; the tester waits four clocks before polling done; one polarity takes 290 clocks with the synchroniser.
     - Rule written in the README's test-mode section. The logic is pending.
   * - S5
     - A 400 kOhm summer with its strip capacitance adds about 40 ns of delay that the model leaves out.
     - Moderate
     - Ra || Rb = 200 kOhm in four strips a leg, so the kit's strip capacitance is spread along it; the delay sweep runs to 30% T.
     - ``summer`` prints the 50% delay into the comparator at every corner. The model's summer pole is pending.
