# Design notes

Each entry is a failure met while building the first transistor version, with its cause and the fix taken. Figures are schematic simulations at the corner named.

## Integrators

**Input pair out of saturation at fast_hot.** The pfet_01v8_lvt threshold falls to about 0.15 V at ff and 125 C, so the first-stage outputs rose above the pair's drain limit. The second stage now uses nfet_01v8_lvt in weak inversion, which holds the first-stage outputs low, and the pair moved to L = 4 µm (W = 40 µm), which also raised OTA1's DC gain at fast_hot from 60.0 to 65.3 dB.

**OTA2 DC gain of 60.5 dB at fast_hot.** OTA2 is scaled by four but still drives the full 800 kΩ summer load. Its second stage was lengthened to L = 2 µm, giving 63.3 dB.

**Input-referred noise of 46.9 µV.** The .noise estimate was dominated by the 1/f noise of the NMOS first-stage loads. They were made wide, given 0.15 V of source degeneration and a degenerated bias diode of their own. The .noise estimate is now 19.4 µV at 125 C.

**OTA2 common mode 147 mV off VREF.** The quarter-width bias branch had narrower fingers than the device it mirrors, which carried 26% too much current. Whole fingers are kept in every scaled mirror.

**Swing of 0.448 V at fast_hot and 1.62 V.** The PMOS current sources ran at too low a gm/ID to leave room at the top. They were widened to gm/ID 10.5, giving 0.480 V per side.

**Noise bench servo injected noise.** A unity-gain servo from x2 to the input pins fed x2's noise back to the input. Its gain is now 1e-3, which still holds the operating point within 16 mV.

**Loop-gain benches disturbed the operating point.** Bench resistors across C2 or from the outputs to the virtual grounds loaded the summer or moved OTA2's input common mode to 0.81 V. The benches now hold DC with ideal differential-mode transconductors only.

**Bad points in a DC sweep of the swing.** Some sweep points settled off the curve after gmin stepping. The swing is now found by bisection, with a fresh operating point and a 1 Hz AC run at each step.

## Comparator and DAC

**Regeneration time constant of 93 ps at slow_cold.** A pfet_01v8 cross pair barely conducts near mid-rail at 1.62 V and -40 C. LVT PMOS and twice the tail current brought it to 52 ps (60 ps after the input pair was enlarged).

**Comparator offset sigma of 12.9 mV.** Doubling the input pair (6.56/0.15, nf = 4) gave about 9 mV. Enlarging the cross-coupled NMOS did nothing. The loop divides this offset by the integrators' gain, so it does not reach the input offset row.

**Wrong decisions counted in the bench.** In ngspice `let` and `if` lines, `>` and `<` redirect to files, so comparisons went silently wrong. The benches use `gt` and `lt`. In `compose`, negative values must be in parentheses.

**Regeneration slope wrong at the default tolerance.** reltol of 1e-3 is coarser than a 0.1 mV overdrive on a 0.9 V node, so the slope came out at 5 ps. The comparator and DAC benches use reltol = 1e-6.

## Test string and bias

**Tap source resistance of 6.1 kΩ at ss, 1.62 V and 125 C.** The 10/0.3 tap switches were too narrow. At 15/0.3 the worst is 5.9 kΩ, which costs 0.5 count of the 160. Normal-mode leakage at fast_hot rose from 0.47 to 0.70 nA.

**Bench current sink ran to -100 V.** An ideal 10 µA sink on ibias forced the pin negative while the supply was still low. The benches ramp the sink with the supply.

## Whole modulator

**Post scripts found no vector names.** ngspice's wrdata writes no header and repeats the time column unless `wr_vecnames` and `wr_singlescale` are set. Every deck sets both.

**Bits undecided during the supply ramp.** The bit is sampled against the final supply, so samples taken while the supply rises read as neither 0 nor 1, and the measurement correctly refused them. The benches now sample only after the supply is up, or only inside their count windows.

**Transient cost of 0.31 s a clock.** With a 5 ns maximum step the whole modulator took 110 time points a clock at 2.8 ms each. A 20 ns maximum step halves the points (0.2 s a clock); the integrator waveforms are smooth ramps, and the comparator's edges still set their own steps. KLU was no faster.

**Transistor SQNDR of 63.6 dB against the 76 dB row.** The four 1 kHz records at tt, at ngspice's default tolerances, showed a flat in-band floor of about -84 dB a bin instead of shaped noise. Both causes found were in the simulator's time-step control, not in the circuit.
- Truncation error. In a 1024-clock record at 5 kHz (tt), the in-band floor was -60.7 dB a bin at the default trtol of 7, -81.5 dB at trtol = 2 and -83.4 dB at trtol = 1, against -80.8 dB for the ideal loop.
- Late decisions. At trtol = 2 the whole sine bench gave 53.0 dB at tt and 62.7 dB at slow_cold. In the tt record at 90 degrees, the time step grew far beyond the comparator's 50 ps regeneration time constant while the StrongARM was nearly balanced; the trapezoidal rule then held the latch at its metastable point, with its outputs at 0.90 and 0.86 V for the whole evaluation phase, and the bit changed at the falling edge, 196 ns late.

With trtol = 1 the bench gave 81.0 dB at tt, 78.0 dB at slow_cold and 83.5 dB at fast_hot, with no decision later than 4.7 ns, but each record took 21 to 28 minutes. The sine bench now sets trtol = 2 and adds two pulse sources, connected to nothing but a resistor, whose corners put eight breakpoints 1 to 5.4 ns after each rising clock edge; at each breakpoint ngspice cuts the time step, so the regeneration is integrated in small steps. At tt this gave 81.2 dB with no decision later than 1.7 ns, at 5% less CPU time than trtol = 1. The bench refuses a record with a decision later than 20 ns. Rejected on the way: chgtol = 1e-16 (bit glitches at clock edges), bypass = 1 (bit edges ahead of the clock), Gear integration (a higher floor) and a 2 ns maximum step (2.6 times the CPU time for -81.3 dB). The other whole-modulator benches kept the default tolerances at first; see the entries below for why that was wrong.

**Sign-off run of 38 minutes.** signoff starts runs in the order of the rows and runs the planted faults last, so the four sine records, 20 minutes each, started only after the 60 offset runs, 7.8 minutes in, and the faults took 1.5 minutes after them. The offset record went from 320 to 167 clocks, with a sinc² of 64 instead of 128, and the sine and tone records start at clock 40 instead of 90. The whole CI run then took 30.2 minutes, 11 seconds over the 30 aimed at; the sine records still start only after the offset runs, 5.6 minutes in.

## Margins at every corner and crossing

Figures in this section are schematic simulations with `signoff sim`, at the corner named. slow_hot is ss, 1.62 V, 125 C with high R and C (run as slow_cold at 125 C); fast_cold is ff, 1.98 V, -40 C with low R and C.

**OTA2's CMFB tail at 36 mV of saturation margin at slow_hot.** The quarter-width tail (1/4, 0.5 um fingers) ran at a high current density, so its Vdsat rose at 125 C. The tail and its diode now keep OTA1's 2 um fingers at a quarter of the current, which gave 52.7 mV. Widening the CMFB pair as well cost 4 degrees of CMFB phase margin (53 to 49), so the pair stays a quarter of OTA1's.

**Crossover of 8.1 MHz at slow_hot.** Cc had been sized at fast_hot, but the pair's gm at slow_hot is as low and the capacitors are high there. Sizing Cc at slow_hot gave 0.91 pF for OTA1 (was 1.06 pF). loop1 then gave 9.8 MHz and 72 degrees at slow_hot and 65 degrees at fast_cold.

**The bias pin at 0.27 V at slow_cold.** The standard-threshold input diode needed 1.35 V of |Vgs|. An LVT diode of the same gm/ID holds the pin at 0.76 V at slow_cold and 0.99 V at slow_hot. The copy mirror now sees a larger drain-voltage difference, so ib1 reads 10.3 to 10.6 uA instead of 10.0 to 10.2 uA.

**Second harmonic at -85 dBc.** The bit pin's 50 fF load sat on the node that drives the DAC's p side, so that side switched with rise and fall delays unlike the n side's. The DAC error then grows with the number of bit transitions, whose density is an even function of the input, so it shows up as HD2. The comparator now drives the pin from its own buffer, with a matched dummy on the other latch output. The sine bench at tt on the schematic (four records, the same settings) gave 81.18 dB before, with bin 4 at -84.7 dBc, and 84.39 dB after, with bin 4 at -98.7 dBc. The ideal loop gives 84.5 dB on the same records.

**Late decisions in the offset, testmode, tone and startup benches.** At the default trtol, two of the 20 offset samples at tt held a decision late, one by 196 ns, and their offsets moved by 5 to 10 mV when the sine bench's time-step settings were applied. Every whole-modulator bench now includes those settings and refuses a record with a decision more than 20 ns late. The offset at tt went from a sigma of 2.74 to 2.26 mV over the same 20 samples. Each bench now takes 1.7 to 1.9 times as many time points.

**Offset margin, attempt 1.** OTA1's input offset reaches the input doubled, through the noise gain of 2. From the kit's mismatch coefficients the input pair gives 1.22 mV of OTA1 offset sigma (10.9 mV um over 160 um2, both devices), the fixed-load degeneration resistors about 0.7 mV (0.35 um strips, body and heads), and every other device under 0.2 mV. A DC deck of OTA1 held by a differential feedback transconductor gave a loop-referred sigma of 2.81, 2.73 and 2.93 mV at tt, slow_cold and fast_hot over 20 samples, against 4.1 mV from the loop bench at slow_cold. The difference came from the late decisions above, so this attempt changed the bench and not the circuit. The offset row's figures at every corner from the CI run named in the README are the record of this attempt. A larger input pair is the next step if the margin is not enough, because it sets three quarters of the variance.

**Offset margin, result.** `signoff sim signoff/natdsm.toml offset --corner tt,slow_cold,fast_hot` on the extracted integrator1 (every other block schematic), 20 mismatch samples a corner, gave mean - 3 sigma / mean + 3 sigma of -8.10 / +7.66 mV at tt, -8.18 / +7.87 mV at slow_cold and -8.68 / +8.29 mV at fast_hot. That is inside the ±12 mV aimed at, so the input pair was left as it is and no second attempt was needed. The -13.1 mV of the first version came from late decisions, not from the circuit.

**Phase margin of 57.8 degrees at fast_hot, extracted.** Rz had been set to put the zero on the output pole at tt (6.1 kOhm). gm6 is lowest at 125 C, where 1/gm6 is about 3.5 kOhm against 2.9 kOhm at tt, so at fast_hot the zero sat well above the output pole, and the extracted layout took 4 degrees more than the schematic (61.8). Rz is now 1/gm6 + 1/(3 beta gm1) at fast_hot, 8.9 kOhm, which puts a left-half-plane zero at three times the crossover whatever Cc and the load are. The zero lifts the loop gain near crossover, so Cc went from 0.91 to 0.99 pF (the crossover target at slow_hot from 1.3 to 1.2 times 8 MHz), which keeps the extracted crossover at slow_hot above its old value. OTA2 follows through the scaling by four (35.5 kOhm, 0.25 pF).

The attempts below were run with `signoff sim signoff/integrator1.toml loop1 --corner fast_hot` (extracted and `--schematic`) and `signoff sim signoff/natdsm.toml loop1 --corner slow_cold --at temp=125` (slow_hot, extracted). Gain margin is read from the same loop gain.

| Rz (kOhm) | Cc (pF) | margin at fast_hot, extracted (deg) | margin at fast_hot, schematic (deg) | crossover at slow_hot, extracted (MHz) | CMFB margin at fast_hot, extracted (deg) | gain margin at fast_hot, extracted (dB) |
|---|---|---|---|---|---|---|
| 6.1 | 0.91 | 57.83 | 61.82 | 8.76 | 56.91 | 13.2 |
| 8.0 | 0.91 | 61.73 | 66.12 | 9.27 | 58.02 | 12.9 |
| 9.0 | 0.91 | 63.63 | 68.23 | 9.68 | 58.60 | 12.2 |
| 10.0 | 0.91 | 65.37 | 70.24 | 10.21 | 59.18 | 11.5 |
| 12.0 | 0.91 | 68.37 | 73.87 | 11.97 | 60.33 | 10.2 |
| 8.0 | 1.00 | 65.43 | 69.74 | 8.59 | 59.65 | 13.1 |
| 9.0 | 1.00 | 67.45 | 71.99 | 8.97 | 60.23 | 12.3 |
| 10.0 | 1.00 | 69.36 | 74.15 | 9.48 | 60.82 | 11.5 |
| 7.5 | 0.99 | 63.97 | | 8.54 | 59.16 | 13.5 |
| 8.9 | 0.99 | 66.69 | 71.22 | 9.01 | 59.95 | 12.4 |

Each step of Rz raises the margin and the crossover but flattens the loop gain above the zero, so the gain margin falls. The zero at four times the crossover (7.5 kOhm) kept 13.5 dB but left the crossover at slow_hot under its old value, so three times was taken. With 8.9 kOhm and 0.99 pF, loop1 gave these figures (slow_hot and fast_cold run as slow_cold and fast_hot with `--at temp=125` and `--at temp=-40`):

| corner | margin, extracted (deg) | margin, schematic (deg) | crossover, extracted (MHz) | CMFB margin, extracted (deg) | gain margin, extracted (dB) |
|---|---|---|---|---|---|
| tt | 75.05 (was 64.59) | 80.65 (was 69.42) | 11.21 (was 10.96) | 64.22 (was 61.01) | 11.2 (was 12.8) |
| slow_cold | 83.10 (was 72.34) | 90.64 (was 78.14) | 14.57 (was 12.74) | 67.42 (was 64.14) | 9.5 (was 13.3) |
| fast_hot | 66.69 (was 57.83) | 71.22 (was 61.82) | 9.40 (was 9.61) | 59.95 (was 56.91) | 12.4 (was 13.2) |
| slow_hot | 78.01 (was 67.07) | 83.70 (was 71.99) | 9.01 (was 8.76) | 66.33 (was 63.44) | 12.0 (was 13.7) |
| fast_cold | 70.52 (was 60.70) | 75.86 (was 65.23) | 13.67 (was 13.48) | 61.27 (was 57.84) | 10.9 (was 12.3) |

DC gain, swing, saturation margin and supply current did not move, because Rz and Cc carry no DC current. The .noise estimate stayed at 19.25, 19.43 and 19.29 uV at tt, slow_cold and fast_hot (125 C), and power at tt went from 238.0 to 237.9 uW. loop2 on the schematic gave 68.4 degrees at fast_hot (was 59.4) and 9.52 MHz at slow_hot (was 9.34), with gain margins of 9.4 to 11.2 dB (were 11.2 to 13.7). The offset row's 20 samples at tt, run seed by seed from the bench's own decks three at a time, gave -8.55 / +5.96 mV against -8.10 / +7.66 mV before. The same seeds before and after correlate at -0.16, so most of each sample's spread comes from the 167-clock record rather than from the mismatch, and the mean shift of -1.1 mV is 1.3 times its standard error.

## Drawn integrator1

**Extracted integrator1 three times as costly a clock as its schematic.** Magic's extraction gives each finger and dummy its own instance (135 MOSFETs for the schematic's 23). `make netlist` now merges exact parallel copies (model, gate, bulk, source/drain pair, W and L) into one instance with `m=N mult=N`, 27 MOSFETs in all. Both parameters are needed, because the kit scales mismatch by 1/sqrt(l·w·mult) and `m` alone would share one draw among the N fingers. ngspice's `m` also multiplies the areas and perimeters on its line, so each merged line carries its nets' summed areas and perimeters divided by N, and `natdsm/merge.py` refuses a merge that changes any net's total. The two netlists were run side by side on the drawn cell of commit 4749b94, one corner at a time with `signoff sim` on a machine shared with two other workers:

| bench | corner | Magic's extraction | merged | time, extraction / merged |
|---|---|---|---|---|
| loop1 | tt, slow_cold, fast_hot | pm 64.59, 72.34, 57.83 deg; cm pm 61.01, 64.14, 56.91 deg | the same to every printed digit | |
| startup | tt | settle 2.534 us, cm error 8.81 mV, x2 swing 0.854 | the same | 34.6 / 20.0 s |
| noise | tt at 125 C | 19.246 uVrms (.noise estimate) | 19.246 uVrms (.noise estimate) | 4.1 / 3.4 s |
| offset | tt, 20 seeds | mean -0.22 mV, sigma 2.63 mV | mean -0.46 mV, sigma 2.11 mV | 339 / 240 s |

loop1's complex loop gain, differential and common mode, agreed within 2.1e-8 of its magnitude at every one of the 181 frequencies from 1 Hz to 1 GHz and at every corner, so the merge moves no capacitance. The offset samples differ seed by seed (correlation 0.16), because the merged netlist draws one mismatch value for each merged device instead of one a finger. The sigmas agree within their sampling error: their variance ratio of 0.64 lies inside the 95% interval of an F(19, 19) ratio (0.40 to 2.53).

**n nets drawn longer than their p twins.** The first drawn integrator1 put p trunks first and n trunks last in its routing channel, and sorted each bar's nets by side without mirroring them, so each n trunk sat about 22 µm further out. The extraction gave otan 153.9 fF against otap 132.9 fF and sfn 57.9 fF against sfp 39.9 fF, a worst imbalance of 31% (`python3 benches/balance.py` on that extraction). The redrawn cell puts the half circuit driven from vgp left of the axis and its mirror image right of it. Twin trunks sit at ±x in one table and are drawn over the union of both spans, so they have equal length. The balance bench then gave 0.29% for pairs over 50 fF, 0.09 fF below and a coupling ratio of 0.50, and the area fell from 50,554 to 34,887 µm².

**Couplings without a twin.** The first mirrored draft still coupled inp 2.6 fF to vgn only, dacp and dacn 8.4 and 2.8 fF to their trunks, scp 6.9 fF to snf only and otan 2.4 fF to vss. Rin's array is symmetric under a half turn, so twin port exits left it at different heights. The ports now run straight out of Rin's ends to the side edges, the bias and degeneration resistors are mirrored pairs in the OTA column, each ring is tied at opposite corners (all four for MOS rows), and M6's source bar runs both ways to its vss trunks. The pair's gates got slots on both sides of each row, which removed 1 fF of vg-to-vss difference for 13 fF more on each vg (0.2% of C1) and 351 µm².

**Design rule errors on the compact floorplan.** Two cs bars landed 0.34 µm apart on one trunk (m2.2, via2.2), so cuts closer than a via pitch on a trunk now merge into one with a metal2 patch. Via3s on C1's bars and trunks beside C1 came within 1.34 µm of the capacitor (capm.11, capm.2b), so the bars now sit 1 µm off the plates and the channel keeps 1.34 µm clear. Separate n-wells for the two PMOS rows broke nwell.2a and left their well ring off vdd, so one n-well covers both rows with a vdd link.

**Folded resistors 0.5% higher.** Each Rin and Rdac segment is a hairpin of two half-length strips, which adds one contact resistance a strip (254.8 Ω on 49.85 kΩ). Rin and Rdac rise together, so their ratio and the loop gain are kept, and τ1 rises about 0.5%. The sensing resistors rise 0.21%.

**C1 as two mirrored arrays.** C1 is drawn as a 2 x 3 array of units on each side of the input pair, the p array the mirror image of the n array, and not as one 2 x 6 common-centroid array. A common-centroid array would take each virtual-ground wire across the axis and over the other side's units, which the mirror and the short vg wires rule out. A gradient along the axis then cancels, and one across it mismatches C1p and C1n, which turns input common mode into a small differential error but leaves the differential gain set by the sum.

**signoff extract hands back the project's netlist.** With `extracted` set, `signoff extract` writes the netlist that the key names rather than Magic's, so a merge driven by the sign-off configuration would read its own output. `make netlist` extracts through `layout/extract.toml`, which lists the drawn cell without the key.

**Dead second integrator not caught at slow_cold.** In the first CI run on the redrawn cell, the ib2_open fault's startup run at slow_cold gave no figures: with OTA2 unbiased, the comparator's first decision after the supply reached 90% came 31.0 ns after its clock edge, and the startup bench refused the record, so signoff counted the fault as missed although x2 swung 0.077 and 0.434 of the ideal at tt and fast_hot. The startup bench now prints the latest decision and a row, startup_decision, holds it at 20 ns or less at every corner, so a late decision still fails sign-off while the faulty die's figures are read (x2 swing 0.052 at slow_cold). The other whole-modulator benches still refuse a record with a late decision, because their figures come from its bits.

**Offset spread on the redrawn cell.** The CI run of commit 77cc8ce gave mean ± 3 sigma of -9.75 / +10.89, -9.13 / +10.36 and -10.23 / +11.42 mV at tt, slow_cold and fast_hot, against -8.10 / +7.66 mV at tt before the redraw, a sigma of 3.44 mV against 2.63 mV over the same 20 seeds. The redrawn cell has the same device areas: each folded Rin and Rdac segment is two half strips in series, whose mismatch adds to the same variance, and the merged MOSFETs carry `mult`. Its devices are numbered differently, so each seed draws differently, and the change of Rz and Cc alone, which moves no DC figure, left the same seeds correlated at only -0.16, because the 167-clock record's quantization adds its own spread. 60 samples at tt gave a sigma of 3.18 mV (95% interval 2.70 to 3.88 mV), which overlaps the interval of the 20 samples before (2.00 to 3.84 mV). The margin to the ±15 mV row is 3.6 mV at worst, so no device was changed.

## Drawn integrator2

integrator2 is drawn by its own floorplan script with the procedures that integrator1 uses. The figures below come from `signoff run signoff/integrator2.toml` on the merged extraction.

**Fingers and segments that the drawing cannot take.** The pair's two fingers give no quarter for a cross-coupled pair of rows, so XM1p and XM1n became four 2.5 µm fingers (same W and L). A folded 500.81 µm sensing segment would be 250 µm wide, so each side is now eight 250.40 µm segments (2.0032 MOhm against 2.0032 MOhm). C2 is six 0.25 pF units a side, Cc's size, so that it can be a common-centroid quad of three-unit groups.

**S/D tracks that do not fit a 0.5 µm finger.** The CMFB and steering devices (0.45 to 0.5 µm) have no room for two S/D tracks over their diffusion. Such a row now takes its gate contacts on top only and runs its S/D stripes down to slots below the diffusion. Rows that fit are drawn as before, so integrator1's GDS is unchanged (KLayout XOR against the drawing before the split: no difference on any layer, the same 50 labels).

**Central vss reached only through the substrate.** The first integrator2 run failed LVS with an NMOS source that reached vss only through the substrate, because the channel vss trunks had no link to the outer trunks that carry the pin. A vss link now joins them above the load resistors.

**Metal3 too close to C2 and Cc.** The outer vg trunk ended under C2's lower groups and the zn trunk ran beside Cc, 0.8 µm from their bottom plates (capm.2b, capm.11). The vg trunk now ends below C2 and joins the channel by a metal2 link, and Cc moved 2 µm out from the zn trunk.

**p/n coupling of the cross-coupled nets.** C2's quad needs x2p, x2n, vgp and vgn to cross the axis. With the x2 links over the second-stage row, x2n coupled 2.9 fF more to vss than x2p. The links now cross in a 5 µm gap below the PMOS rows, which costs 335 µm². The same check found nbf beside scn only, s12 running beside scp for 56 µm, cmc beside otan only and an n-well widened on one side by the CMFB loads, and each was mirrored or moved. The balance bench then gave 0.213%, 0.282 fF and a coupling ratio of 0.827.

**CMFB phase margin of 33.9 degrees at fast_hot, extracted.** loop2 on the extracted cell gave a common-mode margin of 36.3, 36.6 and 33.9 degrees at tt, slow_cold and fast_hot, against 55.9 degrees on the schematic at fast_hot and the specification's 45 degrees (pm_integrator2_cm). vcms carried 38.1 fF of wiring against 25 fF of sensing capacitance, ea and eb 15.9 and 18.8 fF (7.8 fF between them), and cmc 18.4 fF. Adding each net's extracted capacitance to the schematic one at a time (`signoff sim signoff/natdsm.toml loop2 --corner fast_hot`, schematic integrator2) showed where the margin went:

| capacitance added to the schematic | CMFB margin at fast_hot (deg) |
|---|---|
| none | 55.85 |
| vcms, 38 fF to vss | 46.33 |
| ea and eb | 51.59 |
| cmc | 50.22 |
| scp, scn and s12 | 56.10 |
| all of these, vcms's share to x2p and x2n as coupling | 41.50 |
| all, with Cs of 50 fF | 52.37 |
| all, with Cs of 100 fF | 63.71 |

With 25 fF, vcms forms a lag network with the sensing resistors whose pole and zero (1.9 and 3.5 MHz) straddle the 1.7 MHz CMFB crossover. Shortening the trunks was the first attempt and changed nothing, because `finish` already spans each trunk over its own bars only. The fix keeps integrator1's 100 fF Cs in integrator2 instead of a quarter of it, since the wiring does not scale with the impedance. The cell's area stayed at 26,213 um2. On the extracted cell the CMFB margin is now 61.04, 64.33 and 56.18 degrees at tt, slow_cold and fast_hot. The differential margin fell from 70.84, 79.00 and 63.06 degrees to 67.44, 74.82 and 60.27, and the crossover from 10.19, 12.49 and 8.72 MHz to 9.89, 11.98 and 8.49 MHz (`signoff sim signoff/integrator2.toml loop2` one corner at a time, on commit 59d1275).

## Model and test logic

**Logic bench no longer built.** The replay gave the model five new inputs (replay, replay_bit, sync, sync_x1, sync_x2), and the logic bench's top, which connects the model with `.*`, found no signals of those names, so Verilator refused it and logic_bench failed in the CI run of commit cd1e7f7. The bench now ties them low by name.

**testmode crashed after x1 and x2 came from the replay's sampling.** When testmode took its x1 and x2 from `replay.sampled`, the replay function kept a local named clocks for its clock count, which shadowed the sampled record, and the bench stopped with a TypeError at every corner in the CI run of commit 4dbfd8b. Only the transistor figures had been compared with the old code, on a stored slow_cold record. The sampled record now has its own name, and the whole post-processing was rerun on that record with the same figures as before.

**Verilator build time.** The model advances each sub-step by one matrix exponential of the loop, and with Verilator's default loop unrolling the build took 6.5 to 7.7 minutes. `--unroll-count 1` (and `--unroll-stmts 1` for the logic bench) keeps the loops rolled, and the build takes 13 to 35 s.

**Noise spectrum of one point.** The noise bench's `noise ... dec 50 20 10k 1000` kept a single point in its spectrum plot, because ngspice stores only the last point when a points-per-summary value is given. The spectrum run now leaves it out. inoise_uvrms was unchanged (19.246 uVrms at tt, 125 C, .noise estimate on the extracted integrator1).

**The pass rule does not separate good dies from a dead x2.** A run of three of the majority bit was the first rule. The model sweep in `doc/pass_rule.md` (`make pass-rule`, parameters measured at each corner on the extracted integrator1, tau x0.73 to x1.24, delay to 30% T, offset ±15 mV, seeded entry states) then gave these attempts:

| attempt | statistic | result |
|---|---|---|
| 1 | runs of three or more of the majority bit in the 256-clock window, at least one | 0.4% of good dies fail, 15% of dead-x2 and 59% of half-gain dies pass (ideal loop) |
| 2 | the same over the 287 clocks of the wait and window | 0.1 to 0.3% of good dies fail; 27 to 30% of dead-x2 and 72% of half-gain dies pass (model); margins -1, -34 to -44 and -46 runs |
| 3 | runs of four, adjacent minority pairs, the range of the running count error, the count excess in the step response inside the wait | runs of four fail 32% of good dies; the others did no better than attempt 2 |

The cause is in the loop, not in the statistic. At a DC input of ±1/4 a second-order loop can settle into the evenly spread 8-clock pattern of a first-order loop, with x2 holding only the comparator threshold. With no offset, 0.9% of good dies on the ideal loop repeat that pattern over all 287 judged bits, so they give exactly the bits of a die with a dead x2, and no statistic of the bits can tell them apart. At the excess delay measured on transistors no dead x2 passed attempt 2, but at 20 to 30% T a first-order loop makes runs of three as well. Attempt 2 is kept in `rtl/testcount.sv` as the best rule found. It now drives its own output, shaped, which gates nothing, and pass is the count against its window alone.

**The first integrator's time constant sits above the swept range at slow_cold.** The parameter script measures tau_in by AC through the ports of the extracted integrator1, and the CI run gave 1.285 us at tt, 1.570 us at slow_cold and 1.048 us at fast_hot. That is 7% above the 1.2 us design value at tt (C1 reads 6.43 pF with the MIM units' perimeter and the extracted wiring), and 1.31 times it at slow_cold, beyond the x1.24 that the loop sweep covered. The model at slow_cold, with these parameters, still gives 82.4 dB SNDR, and x1 stays inside its swing, so C1 was left as it is. A smaller C1 unit would bring tt back to 1.2 us if a later loop change needs the margin.

**CI time of 104 and 106 minutes with the extracted integrator1.** The sine records grew from about 10 to about 80 minutes each when integrator1's extracted netlist replaced its schematic. A 62-clock copy of the CI run's first sine deck at tt, run alone with ngspice's `rusage`, took 34.9 s with the extracted cell and 12.8 s with the schematic, for the same 6,967 and 7,111 time points and about 3.5 iterations each. The matrix load took 25.0 s against 9.0 s: the extraction gives each finger and dummy its own device, 135 MOSFET instances in integrator1 against 23 in the schematic, whose nf fingers ngspice evaluates once. A 202-clock copy took 131 s with the default solver and 116 s with `option klu` (12% less), but the KLU record's bits part from the default's within a few clocks, as any change of rounding does in this loop, so the solver was left as it is. The CI run's 582 minutes of CPU need 73 minutes on 8 cores even with perfect packing, so the 30 minutes aimed at cannot be reached without shortening the locked sine and offset records, which would change their measurements. The time stays on the pending list.

**The model's integrators lagged less than the transistors'.** The first replay of the transistor bits through the model's loop filter (testmode windows, state set onto the transistors' every clock) differed from the transistors by 4.2% of x1's rms at tt, 6.1% at slow_cold and 2.1% at fast_hot. The error sat entirely on the clocks where the bit changed, at ±7.9 mV on x1 at tt, and was under 0.1 mV elsewhere. The model placed each integrator's one pole at its OTA loop's crossover (13.7 ns at tt, 10.6 ns at slow_cold, 16.1 ns at fast_hot), but the excess phase of x1 behind -vdac/(s·tau) at 1 MHz reads 19.2 to 19.8 ns at all three corners, and x2 behind x1 17.0 to 17.2 ns, because the loop's second poles and the resistors' own distributed capacitance add delay that the crossover leaves out. The parameter script now measures these lags (lag1_s and lag2_s, from the integrators deck at 1 MHz) and the model places its poles there. The same replay then differed by 0.07 to 0.27% on x1 and 0.85 to 1.54% on x2 (testmode bench at all three corners, dev run on the schematic integrator2).

**The open replay drifts.** Replayed from power-up with no state set, the model's x1 ran 340 mV from the transistors' by the first window and x2 clipped, because a DC difference of about 1.75 mV at the input, which the closed loop removes and the model does not have, ramps x1 by 0.57 mV a clock. The replay therefore sets the model's state onto the transistors' x1 and x2 every 16 clocks (each integrator's pole state moved with it), which keeps the drift under 0.1% of x1 and leaves 16 clocks in which a wrong tau accumulates.

**What the replay can and cannot see.** These parameter errors, one at a time against the quiet model measured at each corner, were replayed through the testmode windows of the same dev run. Figures are the rms difference in % of the transistor waveform's rms.

| error | x1 tt | x2 tt | x1 slow_cold | x2 slow_cold | x1 fast_hot | x2 fast_hot |
|---|---|---|---|---|---|---|
| none | 0.07 | 0.92 | 0.27 | 1.54 | 0.15 | 0.85 |
| tau 7% short | 11.50 | 70.40 | 7.89 | 22.66 | 11.42 | 75.83 |
| tau 5% long | 7.73 | 46.87 | 5.03 | 13.78 | 8.00 | 52.62 |
| tau2 x1.2 | 0.08 | 17.05 | 0.27 | 14.75 | 0.16 | 16.57 |
| half the GBW (both lags doubled) | 12.30 | 74.16 | 10.59 | 44.62 | 12.15 | 79.21 |
| a tenth of the DC gain | 0.12 | 1.69 | 0.29 | 1.14 | 0.33 | 4.03 |
| DAC level 6% high | 28.21 | 155.43 | 24.97 | 104.59 | 26.24 | 153.62 |

Every error but the DC gain breaks the replay rows (1% on x1, 3% on x2) at every corner. A tenth of the DC gain breaks them only at fast_hot, because its leak is too slow to show in 16 clocks. The sine bench's SNDR rows remain what guards the gain.

**Separate edge delays make no visible distortion.** The model now takes the comparator's t0 and the DAC's delay for a rising and a falling bit apart. At tt they are 0.771 and 0.749 ns, and 151 and 172 ps, so the two edges reach the DAC within 1 ps of each other (0.922 and 0.921 ns). On the four sine records at tt the model gave HD2 -96.62 and HD3 -95.82 dBc, against -97.99 and -91.54 dBc on the transistors. In these records the quantization noise in one bin is about -98 dBc (84.7 dB SQNDR spread over 20 band bins), so both sides' harmonics lie within 6.5 dB of that floor, and the records cannot show distortion at this level. Longer records or the decimated words would be needed to measure it.

## Decimation filter

Figures in this section come from `design/decimator.py` (the quantized taps) and from the decimator bench, `signoff sim signoff/natdsm.toml decimator`, on the ideal loop's bitstreams.

**Stopband of 62.4 dB at 59.3 kHz.** The first final FIR was designed to reject only where it alone must (30 to 50 kHz, repeated every 80 kHz). Inputs from 50 to 70 kHz land at 10 to 20 kHz in the words, where the half-band and the final FIR are both in their transition bands, and the cascade passed them at -62.4 dB. A linear program over every frequency from 30 kHz, alternating between the two FIR stages, reached only 67.6 dB with 15 and 19 taps. The budget is therefore held where inputs fold into 0 to 10 kHz, the bands that corrupt the signal (93.9 dB at 150 kHz, set by sinc4). The final FIR now holds the cascade under -100 dB where it rejects and minimises the cascade's peak everywhere else from 30 kHz, which gives 65.9 dB at 60.5 kHz. The bench prints that figure with a stretch row at 90 dB, so the shortfall stays in the table.

**Stopband tones read 84 to 88 dB.** With an even number of cycles in the record, a 30 kHz tone read 84.2 dB and a 150 kHz tone 88.2 dB, against 100.8 and 93.9 dB from the taps. The ideal loop has no noise, so its bits repeat within the record, and their lines fold onto the tone's own word bin. Every tone now has an odd number of cycles. Over three phases, 150 kHz then read 92.9 to 94.9 dB.

**A 1.27 MHz tone read 38 dB.** The loop mixes a tone near half the clock with its own pattern there, so the bitstream itself holds the product at the alias frequency (-68 dB at 9.99 kHz, against -30 dB for the tone), and the filter passes it like any signal in the band. The bench now takes the bitstream's content at the alias frequency off the words, times the filter's gain there. Taken over the same record, the subtraction left a floor at -84 dB, because the window does not commute with a filter 861 bits long. Taken over the bits 367 bits earlier (the filter's 430-bit delay, less the 63 bits from a word's first bit to its last), 1.27 MHz reads 119.7 dB (the folded noise) and 150 kHz reads 93.94 dB, as the taps give.

**Setup slack of -11 ns in the flow.** With the decimator beside the test logic, the flow's global-route repair reported a worst setup slack of -11.0 ns into the half-band delay line, on the constraint's 10 MHz clock. The bit arrives 40 ns after the rising edge and is taken at the falling edge, so a path from bit_in has 10 ns, and the sinc4 sent it through four integrator adders and four comb subtractors in one cycle. Every sum is now formed from the registers alone, and the bit only picks each sum or its increment. The words are unchanged: the decimator bench gave 0 failures against the reference on the new RTL.

**The decimator's route did not finish in the flow bench.** With the test logic and the decimator as one flow design (6,785 cells after CTS, 30% utilisation, no setup or hold violation after CTS), detailed route started with 3,214 violations and held 1,680 after its third optimisation iteration, each about 5 minutes on the one thread that the bench runs, and the flow bench stopped at its 30-minute limit (`signoff sim signoff/natdsm.toml flow --corner tt`, outside CI). The flow takes the test logic alone again, and the decimator's place and route is on the pending list.
