Spodix design review
====================

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below was shown with a failing case. The table gives the fix and the test or run that covers it, with the figure that run gave. Figures come from the schematic unless marked otherwise, and name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - R1
     - A capacitor set that met every first rule had det(I + A) = 0.004 and lost more than 20 dB at 1 kHz with a 5 MHz OTA.
     - Serious
     - Acceptance rules on det(I + A), the slowest phase-1 mode, a finite-gain screen and the offset per fC, all printed by the ladder fit.
     - ``tclsh scripts/ladder_fit.tcl``: det(I + A) = 1.000, slowest mode 0.101, screen 1 kHz within 0.077 dB and 4 kHz at most -36.78 dB. Transistor gain rows in the .ci/run of commit d962ca7 on a clean clone: 1 kHz at -3.10 dB (typical), -2.98 dB (slow_cold) and -4.08 dB (fast_hot, missed and listed), 4 kHz at -36.96, -37.02 and -36.99 dB. The first filter gave -2.32 dB at typical in the signoff run of commit f166521, which R11 traced to the clock edges.
   * - R2
     - With 66 dB OTAs an ill-conditioned set lost 1.41 dB at 1 kHz.
     - Serious
     - The OTA gain is 81 dB or more at every corner, and the fit screens the set at 66 dB.
     - The screen figures above; tone_1k and tone_4k at all corners, figures as for R1. The model's sweep of OTA gain is not built yet.
   * - R3
     - Charge left on a virtual ground reaches the output through the DC gains, and the trim cannot see it.
     - Serious
     - Cf3 of 4 units, balanced transmission gates with half-size dummies, offset per fC printed by the fit (0, 0 and 6.67 mV at VG1 to VG3).
     - trim over 10 mismatch samples a corner in the .ci/run of commit d962ca7 on a clean clone, settled values: 0.16 to 2.20 mV (typical), 0.22 to 1.52 mV (slow_cold), -0.33 to 2.09 mV (fast_hot). The mismatch-off figures are under R14.
   * - R4
     - 20 kOhm switches inside an OTA loop took the phase-2 margin to 51 to 56 degrees.
     - Serious
     - Switches inside a loop measure 6.3 kOhm at vcm at slow_cold.
     - loop at every corner in the .ci/run of commit d962ca7 on a clean clone: 92.4 to 98.9 degrees over all OTAs, phases and corners, on the schematic. The specification asks for it on the extracted layout, which is listed.
   * - R5
     - The worst case is OTA3 in phase 1 with the 2 pF ADC load, where an OTA sized for phase 2 reached 26 degrees.
     - Serious
     - The OTA is sized for OTA3 in phase 1 with the ADC load.
     - loop, OTA3 in phase 1 with the ADC capacitor (the .ci/run of commit d962ca7 on a clean clone): 92.9 (typical), 93.6 (slow_cold) and 92.4 degrees (fast_hot).
   * - R6
     - The first bench split would have taken about 85 minutes of CI.
     - Serious
     - The CPU time a period was measured and the benches rescaled.
     - The CPU time a period, the table of each bench's runs and CPU time, and CI's wall time are in the design notes. .ci/run on a clean clone of commit d962ca7 took 38.6 minutes and 13,381 s of CPU time, within the 60-minute bound but over the 30-minute aim and the 10,000 s budget, both listed.
   * - R7
     - Stale plate charge after the last decision disturbed the output for 22 to 66 periods.
     - Serious
     - The search ends with one full period of all OTAs in reset while both phases run.
     - trim prints the output 1 period after done (-1.45 to 1.64 mV over the 30 runs of the .ci/run of commit d962ca7 on a clean clone) and the settled offset fitted from periods 2 to 17 and 6 to 17 after done. The two windows agree within 0.081 mV in every run, inside the 0.1 mV asked for.
   * - R8
     - The DAC step and the trim ramp change with gm over the corners.
     - Minor
     - The DAC covers +17 to -15.6 mV with 0.52 to 0.55 mV steps.
     - trim codes over the 30 runs of the .ci/run of commit d962ca7 on a clean clone: 26 to 46 over the three OTAs inside the 0 to 63 range.
   * - R9
     - An unfiltered input aliases a tone at the clock rate less 1 kHz to 1 kHz, and a 400 mV tone at 10 kHz can clip an internal node.
     - Minor
     - The datasheet will state the aliasing bands and the largest out-of-band level.
     - Not yet run. It belongs to the model and datasheet work and stands in signoff/pending.
   * - R10
     - The untrimmed offset was read with the filter stopped, which left out injection.
     - Minor
     - The filter runs with mid-scale codes while reset is held.
     - trim reads offset_before_mv and offset_mv with the filter running. Untrimmed over the 30 runs of the .ci/run of commit d962ca7 on a clean clone: -2.05 to 8.72 mV.
   * - ADC timing
     - No pin told the ADC when the output is valid. If phase 1 were the low half of clk, a user sampling at the falling edge of clk would read vcm plus offset.
     - Serious
     - Phase 1 is the high half of clk, and the output is read at the falling edge of clk (README, Operation).
     - Every transient bench switches the ADC capacitor from a copy of clk delayed by 10 ns and reads out 2 ns before that clock falls, so a swapped phase would show in gain_1k_typical (tone_1k, tone_4k and trim in the .ci/run of commit d962ca7 on a clean clone). A discharged ADC capacitor at the rising edge of clk first disturbed the reset of OTA3, which the output switch now prevents (see the design notes).
   * - R11
     - With ideal phases the first filter gave -3.08 dB at 1 kHz and +0.9 mV at y3. With the first clock generator it gave -2.51 dB and -11.4 mV and rang at abs(z) = 0.951, because the input switches' kick moved the OTA outputs while the plates still sampled them.
     - Serious
     - An advanced phase opens the five plate switches and the out switch, the input-branch switches open one advance later, and phase 2 follows one gap after them. Each phase and its complement come from one node through matched drivers.
     - clkgen at every corner (the .ci/run of commit 8f38fce on a clean clone, with the delay inverters repaired): advance 2.80 to 3.48 ns, complement skew -55 to +63 ps. tone_1k at -3.10 dB (typical), -3.07 dB (slow_cold) and -3.29 dB (fast_hot), all met, with the trim held in reset; the quarter-size gates had cured an earlier fast_hot loss (see the design notes, Filter response). tone_4k at -37.05 to -37.11 dB at the three corners.
   * - R12
     - 6.2 s of CPU a clock period at reltol 1e-3, mostly in the clock generator's slow ramps, and 7 of 37 runs stopped with 'timestep too small'.
     - Serious
     - The clock generator uses gate delays only, and its delay inverters keep a static gate on their long devices, whose switched channels had kicked the delay nodes 0.9 V past the rails at every edge. The comparator strobes only during the search, every bench runs at reltol 1e-3 without breakpoint sources, a step limiter in the harness holds the step near 50 ns in phase 1 of the search only, the tone benches hold the trim in reset and fit the tone with the decaying modes, and the trim bench runs 47 periods (see the design notes, Simulation).
     - ``make speed``: 4.49 s a period against 8.97 s at commit 18d141a (ratio 0.50) with the first repaired generator, 4.30 s against 10.14 s (0.42) with the delayed-clock generator of commit 5fb847c, and 5.36 s against 10.28 s (0.52) once the tone benches and the slice were capped at 100 ns (commit 55411f5), against the aim of 0.25, listed. An ideal clock generator would still leave about 0.24. In the .ci/run of commit c7a27ef, 2 of the 30 trim runs stopped on clk edges at fast_hot; with the step limiter and the earlier clock generator 4 of 25 stopped, 5 to 15 ns after clk edges, and after the delay-node repair 3 of 30 stopped in the .ci/run of commit 8f38fce on a clean clone, listed (see the design notes, Simulation). That run took 38.9 minutes and 14,601 s of CPU time, over the 10,000 s aim, listed. ``make speed`` on commit 764b343 gave 16.31 s a period against 13.24 s (ratio 1.23), because the slice is mostly search, where the step limiter now holds the step near 50 ns through phase 1.
   * - R13
     - The untrimmed offset was read during the power-up transient, and the trimmed one inside the ringing 16 to 20 periods after done.
     - Serious
     - Each window is fitted with a constant and the decaying modes at the prototype's poles, and the constant is reported. The output is read 2 ns before the ADC clock's falling crossing, because the ADC switch's kick moved the reading by 0.3 to 3 mV.
     - Unit tests of the fit (a ring with a known level, both signs, a factor of 2, short and garbled records) and of the reading instant. R7's windows agreed within 0.081 mV in every trim run of the .ci/run of commit d962ca7 on a clean clone; the shorter windows of the 47-period bench agree within 0.1 mV in 25 of the 27 runs that ended in the .ci/run of commit 8f38fce, and within 0.193 mV in all.
   * - R14
     - With codes of 32 to 34 the settled output sat at -10.3 mV (typical) and -14.0 mV (fast_hot), which looked like charge on VG3 that the open-loop search cannot see.
     - Serious
     - None needed after R11 and R13. With mismatch off the settled trimmed offset is below 1.5 mV at every corner, so OTA3's reset switch and Cf3 were left as they are.
     - trim with mismatch off (``signoff sim`` with --samples 0, commit 3b1cd96, read 2 ns before the ADC clock's crossing): 0.20 mV (typical), 0.31 mV (slow_cold), -0.22 mV (fast_hot).
   * - R15
     - A release of rst_n that met recovery for step but not for run ran the search with run high and ended at code 0 with done asserted.
     - Minor
     - Two flops synchronise the release.
     - The sequencer testbench (``tclsh tests/run.tcl``) releases rst_n 0.1 ns before and after a rising edge and reaches done with the expected codes, and refuses a planted one-flop synchroniser.
   * - R16
     - The comparator strobed every period while the filter ran and kicked vcm by about 25 mV.
     - Minor
     - The strobe is held high while run is high.
     - clkgen prints the strobe held high while running and toggling in the search. In tone_1k at typical vcm still moves by -16 to +15 mV at the phase edges, from the switches on vcm.
   * - R17
     - signoff/pending quoted a 60-minute CI bound, the README marked phase margin met, and the crossings were neither run nor listed.
     - Minor
     - signoff/pending gives the 30-minute aim, the README gives phase margin on the extracted cells, and the crossings run in ``make crossings``, whose figures are in the design notes.
     - signoff/pending and the README.
   * - R18
     - The bench's ADC switch opened one gate after the falling clk edge, before the plate and out switches, so its charge reached y3 while f33 still sampled.
     - Serious
     - The out switch opens on the advanced phase, the benches delay the ADC clock by 10 ns, and the README asks for at least 2 ns.
     - clkgen with the delayed-clock generator: the advanced phase is fully off 0.8 to 1.6 ns after the falling clk edge crosses mid-supply (``signoff sim`` of commit 5fb847c at the three corners). tone_1k and tone_4k as for R11.
   * - R19
     - The plan's 50 to 200 ns gap forced slow ramps on a starved device and a MIM capacitor.
     - Serious
     - Gaps of about 10 ns from gate delays, and run, ramp and sel launched on the falling edge and retimed by latches that are transparent in phase 2.
     - clkgen at every corner (the .ci/run of commit 8f38fce on a clean clone, with the repaired delay inverters): gaps of 7.77 to 16.78 ns, and a run change in the middle of phase 1 reaching the resets 12.5 to 12.9 ns after the next falling clk edge (7.00 to 15.58 ns and 10.8 to 12.4 ns with the earlier inverters, the .ci/run of commit c7a27ef). At the crossings the smallest gap was 5.10 ns with the earlier inverters (ss at -40 C and 1.32 V, ``make crossings`` of commit d291137); the crossings have not been run with the repaired ones. The trim bench's output 1 period after done is printed as out_after_done_mv.

   * - R20
     - The open-loop search ran every OTA under trim into a rail, its plates carried the rail into the next period, and the simulator stopped near it. The step limiter it needed cost about 1000 time points a search period.
     - Serious
     - A resistive closed loop. The OTA under trim keeps its reset open, and eleven tgate_small units run from its output to a node shorted to vcm by a twelfth, so its output sits at vcm + 12 vos. The plate, out and input switches stay open through every decision. The step limiter is gone.
     - trim at the three corners over 10 mismatch samples each (the .ci/run of commit d455e50 on a clean clone): no OTA reaches a rail, and search_swing reads 66.7 to 113.7 mV against the 350 mV bound. 29 of the 30 runs ended; typical sample 6 stopped at 476.329 us, 13 ns after a clk edge, where the clock generator's gap delay restores its edge, with no node past a rail. That stop and the rows it leaves open stand in signoff/pending (design notes, Simulation). The step limiter is gone.
   * - R21
     - The latch's kickback drove the multiplexed input down by 60 to 113 mV at every strobe and spoilt one decision.
     - Serious
     - A preamplifier (128/8 um pair, gain 18 to 21, 0.5 pF on each output) ahead of the latch, powered only in the search. The multiplexer is the first unit of each trim feedback path, and the comparator reads its tap.
     - comparator, tap at 11 vos through the chain (``signoff sim signoff/spodix.toml comparator --corner slow_cold,fast_hot --samples 30``, commit 11685f1): the tap moves by -0.88 to -0.80 mV (slow_cold) and -2.33 to -2.24 mV (fast_hot) at the strobe, against 60 to 113 mV.
   * - R22
     - The MOS ladder DAC's mid-scale step had about 1.1 LSB sigma of DNL, and the drain effect of its weak-inversion legs added a built-in error of 1.2 to 1.6 LSB.
     - Serious
     - The two upper bits are unit elements, and every leg and series element is built of one 0.6/10 um unit (two in series for a leg), all within the model's range.
     - trim_dac on the extracted core (commit dab97d4): mid-scale step 1.04 LSB mean and 0.50 sigma at slow_cold, 1.18 and 0.36 at fast_hot, 100 samples each.
   * - R23
     - sel was not retimed and would move before the strobe from synthesised flops.
     - Minor
     - sel is gone. The multiplexer is driven by s_k, which leaves a latch transparent only in phase 2.
     - clkgen, delay from the falling clk edge to s1 (control_delay_ns, sel is gone with the multiplexer, and run and the ramps are retimed in the clock generator: 13.0 ns at typical, 18.1 to 18.3 ns at slow_cold and 10.2 ns at fast_hot in the .ci/run of commit 7d63663 on a clean clone).
   * - R24
     - s lagged sb by one inverter.
     - Minor
     - s and sb come from one node through a matched driver, as the phases.
     - clkgen, skew of s1/s1b on both edges within the clock_skew row (the same run: s1 against s1b within 0.6 to 21.5 ps at typical, 19.3 to 27.1 ps at slow_cold and 3.6 to 8.5 ps at fast_hot, on the schematic).
   * - R25
     - The README's output window is narrower than the circuit, and out floats in phase 2.
     - Minor
     - Not built yet. The README now says that out floats in the decision periods of the search and in phase 2.
     - Not run yet.
   * - R26
     - The crossings predate the repaired clock generator and the closed-loop search.
     - Minor
     - Not rerun yet.
     - ``make crossings`` has not been run on the present circuit. The clock generator alone met every clkgen row at the four crossings (``signoff sim benches/crossings.toml clkgen``, commit 8a91a81): gaps of 7.07 to 10.67 ns, advance of 2.36 ns or more.
   * - R27
     - The gain rows run at mid-scale codes.
     - Minor
     - Not stated beside the gain rows yet.
     - None.
   * - R28
     - Divided by G, a 1.4 mV sigma comparator left 12% of parts above the OTA3 budget at fast_hot, and the search rounds one way.
     - Moderate
     - The preamplifier of R21, and a half-LSB leg of the DAC that is on only while its OTA is trimmed, which centres the residual.
     - comparator over 30 samples (commit 11685f1): thresholds of -0.41 to 0.68 mV (slow_cold) and -0.61 to 0.61 mV (fast_hot) at the tap, sigmas of 0.29 and 0.36 mV, so 0.03 mV sigma at the OTA input.
   * - R29
     - A trim feedback switch scaled in W or L gave G of 3 to 9 over the corners.
     - Serious
     - Eleven units identical to the short switch from each output to the shorted node.
     - trim_gain at the three corners (commit e81d067): G of 11.56 to 12.29 near the null. Over 200 mismatch samples at slow_cold (``make trim-gain``, commit 11685f1): 7.62 to 17.51, two of 1200 paths under 8, listed in signoff/pending.
   * - R30
     - No practical DAC holds every step within 0.5 to 1.5 LSB, and the search's residual exceeded 1.5 LSB in 1 to 2% of parts.
     - Moderate
     - The search's final residual is bounded instead, with the half-LSB shift and the unit DAC of R22. One more step after the search was tried and made the residual larger.
     - trim_residual over 100 samples each on the extracted core (commit dab97d4): -0.47 to 0.84 LSB at slow_cold and -0.44 to 0.70 LSB at fast_hot. With the half leg on the first ladder, 6 of 100 fast_hot samples were above 1.5 LSB.
   * - R31
     - The tone fit reads the 1 kHz gain 0.055 dB high at fast_hot.
     - Moderate
     - Not built yet.
     - Not run yet.
   * - R32
     - A reset during the search raised run at once, while the OTA under trim sat at its rail, and skipped the flush period.
     - Minor
     - The clock generator holds every OTA in reset for one full period after run rises, whatever state run rises from, and the logic raises run one period before done. No OTA reaches a rail in the closed loop.
     - reset, rst_n low in phase 1 of an OTA2 decision: the output's settled offset, fitted over periods 3 to 11 after the pulse, reads -0.63 mV (standard error 0.03 mV) against plus or minus 3 mV, and 1.09 mV one period after it, at typical in the .ci/run of commit 7d63663 on a clean clone. clkgen prints the flush as 1.5 periods from the rising clk edge after run rises to the first reset opening (clock_flush).
   * - R33
     - The second harmonic rises to -52 dBc at fast_hot.
     - Minor
     - Not built yet.
     - Not run yet.
   * - R34
     - The switched unit on each virtual ground in the first trim-loop proposal leaked 7 pA into it at fast_hot, against the short switch's 15 pA already there, which the search cannot see.
     - Serious
     - The short sits on the shared node fb, so each virtual ground sees one open unit's switch side and no dummy of the trim loop.
     - trim_gain prints the current between the open loop and each virtual ground (commit e81d067): -0.21 pA (typical), -0.03 pA (slow_cold), -6.98 pA (fast_hot). Trimmed offsets at fast_hot over 10 samples: -1.32 to -0.14 mV over the 9 fast_hot runs whose windows were fitted in the .ci/run of commit d455e50; the tenth, refitted with the untrimmed window apart, gives -0.13 mV.
   * - R35
     - With p1 held off for the whole search, the two differentiating input plates floated for 22 periods and drifted by 122 mV at fast_hot.
     - Minor
     - p1 is held off and p2 held on only while a ramp is latched, as pa is, so the input switches run in the settling and flush periods.
     - clkgen prints p1 and p2 held only through ramp1's decision. Trim at fast_hot over 10 samples: all 10 fast_hot runs of the .ci/run of commit d455e50 ran to their end; 9 fitted their trimmed windows, -1.32 to -0.14 mV, and sample 10, whose untrimmed window was refused there, gives -0.13 mV refitted with that window apart.
   * - R36
     - The claim that the frozen plates make a reset in the search as clean as a flush did not hold, because plates of trimmed OTAs keep samples taken with trimmed codes.
     - Minor
     - The flush of R32 in the clock generator.
     - As R32.

The parts of R1 and R2 that belong to the model (sweeps of OTA gain, gain-bandwidth and mismatch for the chosen set) are not yet run, because the model is not built yet.

The closed-loop search of R20 was built in a form that departs from the plan's words in four points: one feedback path shared by the three OTAs whose tap is the comparator's input, every plate switch held open through a decision, the controls of each OTA, and the handling of a reset in the search. That form was given, with the specification, the plan and the project, to one more reviewer who had no part in it, and who worked by reading, hand calculation, a model of the ideal charge equations and small decks on the kit's models. R34 to R36 are that reviewer's findings. The same reading found sound the loop gain near the null (G of 11.56 to 12.29 at the three corners), the trim loop's stability with Cf, the tap's load and the chain (88 to 99 degrees at 0.40 to 0.44 MHz), the coupling between OTAs through the open units, and the order of the control changes in phase 2.
