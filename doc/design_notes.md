# Spodix design notes

Each entry is a failure met while building the transistor filter, with its cause and the fix that was made. Figures name the run that gave them and come from the schematic unless they say otherwise. The figures of the OTA, switch and clock sections, and of the first comparator, come from block benches of each cell alone, run while the cells were sized. Those decks did not follow the sign-off conventions and are not kept, so those figures cannot be rerun from the project yet.

## OTA

**DC gain of 57 dB with a plain NMOS pair.** The first OTA used a 4/1 um input pair and a 2 um PMOS mirror. Its gain was 57 dB at typical in an AC bench of the OTA alone, against the 66 dB the ladder screen needs. The channel-length modulation of the short input devices was the cause. The pair is now a self-cascode (4/1 um under 16/1 um), which raised the gain to 84 dB at typical, 86.5 dB at slow_cold and 81 dB at fast_hot in the same bench.

**Nulling resistor gave no usable second pole.** A Miller capacitor with a series nulling resistor from the output to the first-stage output did not give enough phase margin for the OTA3 phase-1 case. The compensation capacitor now feeds back into the self-cascode's middle node (mid_p), so the feedback current bypasses the first-stage output and pushes the right-half-plane zero away. The OTA AC bench then gave a unity-gain frequency of about 6.2 MHz and about 78 degrees of phase margin with the phase-2 load.

**Trim DAC steps were not binary.** The first DAC switched its R-2R leg currents into the first-stage output, where the output resistance of the legs changed with the code and the steps were not binary. The leg currents now go into the two middle nodes of the self-cascode pair, which are low-impedance. The LSB is 0.52 to 0.55 mV referred to the input across the three corners, and the range is +17 mV to -15.6 mV.

**Search residual of 0 to 1 LSB.** A successive-approximation search ends on the last code that still decides one way, so it leaves 0 to 1 LSB of offset at the OTA input. The DAC now has a half-LSB leg that shifts the offset only during the search. The R-2R ladder gained one section below leg 0: a series element (MS0) to a new node (ladder_half), which carries the half leg (MLH) and the termination (MLT), so leg 0 keeps its current and MLH and MLT carry half of it each. The half leg is steered by the new input th, the last port of the cell (vdd vss vb inp inn out t0 to t5 th):

| th | Half leg | Unity-gain offset |
|---|---|---|
| high, during the search | to mid_p, beside the termination | half an LSB above the code's own |
| low, while the filter runs | to mid_n, as a set bit | the code's own |

The search keeps a bit while out stays above vcm with th high, and the filter then runs with th low, which centres the residual on zero. With th high the mid nodes see the currents of the earlier 6-bit ladder at every code. The half leg always adds to one side, so with th low code 32 cannot stay exactly where it was. Nominal sweeps of every code on the schematic (a hand deck of the new and the earlier OTA side by side on one bias cell, tt at 27 C and 1.2 V, ss at -40 C and 1.08 V, ff at 85 C and 1.32 V, kept in the run folder only) show that a higher code lowers the offset and that th high raises it by 0.46, 0.48 and 0.44 LSB. Code 32 with th low sits at +0.63, +0.30 and +1.10 mV, against +0.56, +0.38 and +0.91 mV for the earlier cell.

**Mid-scale step of two LSB from the legs' drain effect.** With the half leg added to the 1/8 um ladder, the residual bench (trim_dac, below) left 6 of 100 samples at fast_hot above 1.5 LSB, the worst at 2.35 LSB, and none at slow_cold (`signoff sim signoff/spodix.toml trim_dac --corner slow_cold,fast_hot --schematic --samples 100`, working tree after commit 85cae74). The mid-scale step was 1.64 LSB on average at slow_cold and 2.60 LSB at fast_hot, with a spread of 0.83 and 0.63 LSB, so most of it was not mismatch. The nominal sweep above gave steps from 0.83 to 2.21 LSB at tt for the earlier cell, each bit too strong against the bits below it, with the largest at 31 to 32. The legs run in weak inversion and saturation, with their drains on the mid nodes at about 0.4 V, and their current still rises with the drain voltage. Deeper legs have their sources on ladder nodes up to 0.14 V above vss, so they see less drain voltage, and each section divides by more than two. In a ladder of the same devices alone at tt with every leg held at one voltage, neighbouring legs differed by a factor of 2.03 near the MSB and 2.14 at the LSB end, and the MSB leg carried 1.07, 1.20 and 1.54 times 32 LSB legs with the legs at 0.25, 0.4 and 0.8 V. The devices of four times the area at the same W/L (2/16 um) left 2 of 100 samples at fast_hot above 1.5 LSB (worst 1.84 LSB), because the mean step there was still 2.19 LSB, and raised the LSB to 0.74 to 0.83 mV at slow_cold. The MSB and bit 4 are now four and two unit devices straight to vss, which all see the same terminals, and bit 3 down to the half leg are an R-2R ladder of the same unit. A unit of 0.5/16 um left no sample above 1.5 LSB (worst 1.05 LSB) with an LSB of 0.59 to 0.73 mV, 0.4/16 um gave a worst of 1.14 LSB and 0.46 to 0.63 mV, and 0.5/20 um gave a worst of 1.02 LSB and 0.51 to 0.60 mV, closest to the earlier LSB. These three ran on hand-edited copies of the schematic netlist. The unit is 0.5/20 um, and the nominal steps are now 0.95 to 1.11 LSB at tt, 0.97 to 1.05 LSB at ss and 0.93 to 1.17 LSB at ff.

**Residual of the search.** trim_dac is a command bench (benches/trim_dac.tcl) that builds its own deck of one OTA in unity gain on the bias cell with a 1 uA reference, inp on a mid-supply source through 1 kOhm, and the code bits and th at the rails. In one ngspice run per mismatch sample it runs the search exactly as the trim logic does, from code 32 with th high, and then reads the final code with th low and codes 0, 63, 31 and 32. It prints trim_residual_lsb (the final offset over the LSB, which is the span from code 0 to code 63 over 63), midscale_step_lsb (the offset at code 31 less that at code 32, over the LSB), trim_code and lsb_mv. The row trim_residual holds the residual within 1.5 LSB in 100 samples at slow_cold and at fast_hot, and midscale_step is a stretch row. A run takes 2 to 4 s of CPU, so the 200 runs add about 10 minutes of CPU time to CI. The operating points run at reltol = 1e-6, because at the configuration's 1e-3 the same operating point came out 10 uV apart depending on its path, and a warning of a singular matrix inside gmin stepping stopped one run of commit 9e1e442 at fast_hot. The runs of the present cell (`signoff sim signoff/spodix.toml trim_dac --corner slow_cold,fast_hot --samples 100`, commit 2270ac0, with `--schematic` for the schematic rows) give:

| Run | Corner | Residual (LSB) | Worst | Over 1.5 LSB | Mid-scale step (LSB), mean and sigma | Mid-scale step range (LSB) | LSB (mV) |
|---|---|---|---|---|---|---|---|
| schematic | slow_cold | -0.49 to 0.55 | 0.55 | 0 of 100 | 0.98, 0.44 | -0.21 to 2.11 | 0.50 to 0.56 |
| schematic | fast_hot | -0.46 to 1.43 | 1.43 | 0 of 100 | 1.15, 0.33 | 0.27 to 1.96 | 0.55 to 0.60 |
| extracted layout | slow_cold | -0.48 to 0.88 | 0.88 | 0 of 100 | 1.00, 0.46 | -0.14 to 2.10 | 0.50 to 0.55 |
| extracted layout | fast_hot | -0.45 to 1.07 | 1.07 | 0 of 100 | 1.17, 0.35 | 0.32 to 2.02 | 0.55 to 0.58 |

The extracted cell renumbers the devices, so each sample draws another mismatch than on the schematic, and the two worst cases differ for that reason. The worst schematic sample (fast_hot sample 96) has a mid-scale step of 1.96 LSB and an offset at code 32 only 0.05 mV below vcm with th high, so the search cleared the MSB and ended at code 31. A step above about 2 LSB leaves more than 1.5 LSB for offsets that land just below it, so the residual row is met with little margin in its tail. One more decision after the search was tried in the same bench (`tclsh benches/trim_dac.tcl walk`, a configuration outside signoff/, commit 2270ac0, extracted layout, the same 100 samples a corner): a last reading at the final code with th low that moves the code one LSB towards the null. It left 1 of 100 samples at slow_cold above 1.5 LSB (worst 1.62 LSB) and a worst of 1.35 LSB at fast_hot, with a mean magnitude of 0.72 to 0.76 LSB against 0.25 to 0.29 LSB without it, because it always moves the code and so undoes the centring. The trim logic has no such step.

**DAC devices outside the models' range.** The kit's lv MOS models are valid for L from 0.13 to 10 um and W from 0.15 to 10 um per finger (the header of the kit's lv MOS parameter library), but the DAC units and series devices were 0.5/20 um, and the schematic drew each top device of the input pair as one 16 um finger. The residual bench on hand-edited schematics (`signoff sim signoff/spodix.toml trim_dac --corner slow_cold,fast_hot --schematic --samples 100`, working tree after commit 8c51a77) gave:

| Unit | Residual, slow_cold (LSB) | Residual, fast_hot (LSB) | Over 1.5 LSB | LSB, slow_cold (mV) | LSB, fast_hot (mV) |
|---|---|---|---|---|---|
| 0.25/10 um, series element two units side by side | -0.49 to 0.61 | -0.46 to 1.77 | 1 of 200 | 0.35 to 0.40 | 0.66 to 0.73 |
| two 0.5/10 um in series, series element one 0.5/10 um | -0.51 to 0.64 | -0.44 to 0.77 | 0 of 200 | 0.37 to 0.41 | 0.48 to 0.51 |
| two 0.6/10 um in series, series element one 0.6/10 um | -0.49 to 0.62 | -0.43 to 0.81 | 0 of 200 | 0.45 to 0.51 | 0.55 to 0.59 |

The 0.25/10 um unit has a quarter of the area, so its mid-scale step spread to -1.65 to 3.46 LSB (sigma 0.96 LSB) at slow_cold, and its narrow channel moved the LSB away from 0.5 mV at both ends. Two devices in series with the same gate act as one device of their summed length, so a unit of two 0.5/10 um devices keeps the area and W/L of the 0.5/20 um unit, but it carried less current, which took the LSB to 0.43 to 0.46 mV at typical (4 samples). Each unit is now two 0.6/10 um devices in series (MU5_0A over MU5_0B and so on), and each series element of the ladder is one 0.6/10 um device, which is exactly half a unit, where it used to be two units side by side. The third row also gave an LSB of 0.50 to 0.54 mV at typical over 100 samples. The DAC has 28 devices instead of 20, because a unit needs two devices to reach 20 um of length at this area, and the series elements went from two fingers to one. M1T and M2T are now two 8 um fingers in the schematic, as they were already drawn. On the extracted layout (`signoff sim signoff/spodix.toml trim_dac --corner slow_cold,fast_hot --samples 100`, commit dab97d4) the residual row is met:

| Corner | Residual (LSB) | Over 1.5 LSB | Mid-scale step (LSB), mean and sigma | Mid-scale step range (LSB) | LSB (mV) |
|---|---|---|---|---|---|
| slow_cold | -0.47 to 0.84 | 0 of 100 | 1.04, 0.50 | -0.21 to 2.10 | 0.47 to 0.53 |
| fast_hot | -0.44 to 0.70 | 0 of 100 | 1.18, 0.36 | 0.26 to 1.94 | 0.55 to 0.61 |

## OTA layout

The OTA core is drawn by layout/ota.tcl (`make layout`), which places the kit's own Magic generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim) and writes build/layout/ota.gds. Every device has its own guard ring, the rings of one row share a Metal1 bulk rail, and each drain, source and gate is brought to Metal3 by a via stack and to a Metal3 track in the channel beside its row on a Metal4 stub. Each net has one Metal4 trunk in the field to the right of the rows, where its tracks end. Every row is placed against that field, so a short row has short tracks, and the core's own nets (mid_p, out, mid_n, stage1, mirror, the legs, tail, inp and inn) take the trunks nearest the rows. The middle node of each DAC unit has no trunk and is joined by one track between its two stubs. The Miller capacitor CC (24 x 24 um) sits right of the field, fed from the out trunk on a Metal5 strip to its bottom plate and from the mid_p trunk through a TopVia1 and TopMetal1 to its top plate, both above every track. Every port is labelled on its trunk. doc/ota_layout.png shows the cell (`make picture`). The rows are, from the bottom:

| Row | Devices |
|---|---|
| 1 | DAC: MS3, MU5_0, MU4_0, MU5_1 |
| 2 | DAC: MS2, ML3, ML2, ML1 |
| 3 | DAC: MS0, MU5_2, MU4_1, MU5_3 |
| 4 | DAC: MS1, ML0, MLH, MLT |
| 5 | steering switches MN0, MP0 to MN5, MP5, MNH, MPH |
| 6 | input pair, bottom: dummy, M1B, M2B, M2B, M1B, dummy |
| 7 | input pair, top: dummy, M1T, M2T, M2T, M1T, dummy |
| 8 | MTT, MTB, M7T, M7B, MIN0 to MIN5, MINH |
| 9 | M3, M4, M6, MIP0 to MIP5, MIPH |

The input pair is common-centroid. M1B, M2B, M1T and M2T are each drawn as two halves of half the width, in the order A B B A, and the dummies at both row ends have all four terminals on vss. The extracted netlist keeps the halves as two devices, which LVS merges as parallel devices. Every DAC device is the same 0.6/10 um unit. A unit of a leg (MU5_0, ML3 and so on) is its lower device B and its upper device A side by side, with the leg on A's right-hand strip next to the trunks, and each series element is one device. The MSB and bit 4 units lie in rows 1 and 3, around the ladder's row 2, so the centroid of each upper bit falls on row 2. The termination MLT sits at the right end of row 4, next to the switches' row, so that mid_p reaches the DAC by one short track. The DAC rows have no dummies, because every device already sits in its own guard ring and a 10 um channel makes the end devices' edge effects small.

The first core, with the 1/8 um ladder, was 165.6 x 136.9 um (22,662 um2), most of it the channels and the trunk field, because every track runs to the right edge. `signoff run signoff/spodix_ota.toml` on commit 27be4dd found no violation in the kit's KLayout deck and matched 48 devices and 12 ports. Magic extracted 1,177 fF of wiring capacitance in all, and the nets that the schematic's four estimates stood for were far above them:

| Net | Estimate removed (fF) | Extracted, total to all nets (fF) |
|---|---|---|
| stage1 | 20 | 84 |
| tail | 10 | 45 |
| out | 50 | 85 |
| mid_p | 10 | 112 |

The largest couplings were between neighbouring trunks, such as 21 fF from inn to inp and 17 fF from mirror to stage1. The phase margin still held on that extracted core. ota_loop (OTA3 in phase 1 with its feedback network, the ADC switch and 2 pF, OTA1 and OTA2 as held sources) gives 91.9 deg at 2.23 MHz at typical, 93.0 deg at 2.36 MHz at slow_cold and 91.1 deg at 2.20 MHz at fast_hot (the same run, extracted layout). The filter's own loop bench on the extracted core gives 92.1 to 98.7 deg at typical, with OTA3 in phase 1 lowest at 92.1 deg and 2.11 MHz (`signoff sim signoff/spodix.toml loop --corner typical`, commit ecf0270, extracted OTA with the other cells from their schematics). The 1 kHz tone at typical on the extracted core gives -3.11 dB, a supply current of 32.7 uA and an output offset of -0.13 mV, against -3.10 dB and 32.7 uA on the schematic (`signoff sim signoff/spodix.toml tone_1k --corner typical`, commit ecf0270).

The figures above were taken with the bench's gates and bias cell still simulated from their schematics. Now that those cells are drawn, signoff judges core_phase_margin with every cell of the bench extracted (see Gate and bias layouts).

**The unit DAC widened the core to 387 um.** The row of DAC legs holds fourteen devices of 20 um length, and the channel of every other row runs to the trunk field right of it, so the cell is now 387.3 x 139.4 um (53,970 um2), 2.4 times the first core, and most of the new area is empty beside the shorter rows. `signoff run signoff/spodix_ota.toml -j 1` on commit 9e1e442 finds no violation in the kit's KLayout deck, matches 56 devices and 13 ports, still catches the planted lvs_finger fault and ends in SIGNOFF PASS. The longer tracks bring the wiring capacitance to 3,302 fF in all:

| Net | Extracted, first core (fF) | Extracted, commit 9e1e442 (fF) |
|---|---|---|
| stage1 | 84 | 228 |
| tail | 45 | 123 |
| out | 85 | 181 |
| mid_p | 112 | 269 |

inn and inp now couple by 67 fF and vb carries 295 fF, 271 fF of it to vss. The same run gives core_phase_margin on the extracted cells:

| Corner | Phase margin (deg) | Crossover (MHz) | First core, commit f497046 (deg) |
|---|---|---|---|
| typical | 90.3 | 2.29 | 92.4 |
| slow_cold | 91.9 | 2.47 | 93.7 |
| fast_hot | 88.7 | 2.28 | 91.4 |

**Fewer fingers in the output stage.** Every drawn gate finger extracts as a device of its own, and every device costs simulation time in each bench that runs the filter, which simulates the core three times. M6 is now drawn as three fingers of 8 um instead of six of 4 um, so the core extracts to 83 MOS devices instead of 86 (the schematic has 55, and LVS still matches 56 devices with the Miller capacitor). The tail and the second-stage sink keep one finger per unit, for the reason given in the next entry. Row 7 grows by 4 um. The figures below come from `signoff run signoff/spodix_ota.toml -j 1` on commit 221d59f and on commit 8b786a6, which both end in SIGNOFF PASS with the lvs_finger fault caught, and the phase margins are core_phase_margin on the extracted cells:

| Figure | Six fingers, commit 221d59f | Three fingers, commit 8b786a6 |
|---|---|---|
| MOS devices in the extracted core | 86 | 83 |
| Cell | 387.3 x 139.4 um (53,970 um2) | 387.3 x 143.4 um (55,519 um2) |
| Wiring capacitance | 3,302 fF | 3,314 fF |
| Phase margin, typical | 90.30 deg at 2.29 MHz | 90.20 deg at 2.30 MHz |
| Phase margin, slow_cold | 91.85 deg at 2.47 MHz | 91.76 deg at 2.47 MHz |
| Phase margin, fast_hot | 88.74 deg at 2.28 MHz | 88.63 deg at 2.28 MHz |

The 1 kHz tone at typical gives -3.091 dB, 32.75 uA and an output offset of -0.36 mV with the new core, and -3.091 dB, 32.75 uA and -0.35 mV with the core of commit 221d59f (`signoff sim signoff/spodix.toml tone_1k --corner typical` on copies of commit ae5e88c, with the OTA, gates and bias cell extracted and the clock generator, comparator and kit cells from their schematics). The top netlist of that commit drives the comparator's en and vb inputs, which its comparator schematic lacks, so both copies took the comparator schematic of commit 31484bb.

**One finger each moved the bias currents.** The first attempt drew M6, M7T, M7B, MTT and MTB as one finger each at their full width. That core extracted to 69 devices, passed DRC and LVS and gave 91.1, 91.8 and 89.6 deg, but its crossover rose to 2.67 MHz at typical and 3.10 MHz at slow_cold, and the cell grew to 387.3 x 194.2 um (`signoff run signoff/spodix_ota.toml -j 1`, working tree after commit 221d59f). The kit's lv MOS models tie the current per um to the finger width, and they are fitted for fingers of 0.15 to 10 um only. The tail and the sink are copies of the bias cell's self-cascode unit (8/1 um over 2/2 um), whose bottom device sets most of the current. At tt and Vgs = 0.3 V, a 2/2 um finger carries 0.78 uA per um and a 12/2 um finger 1.30 uA per um. Against the unit diode at 1 uA, the merged devices gave:

| Corner | Tail, units (uA) | Tail, one finger (uA) | Sink, units (uA) | Sink, one finger (uA) |
|---|---|---|---|---|
| typical | 2.01 | 2.42 | 6.17 | 11.08 |
| slow_cold | 1.98 | 2.58 | 6.09 | 13.09 |
| fast_hot | 2.04 | 2.32 | 6.25 | 9.87 |

Merging only the top devices still raised both currents by 3 to 7%. A single 24 um finger of M6 at 0.5 um length carries a fifth of the current of six 4 um fingers at Vsg = 0.4 V and typical, and with the larger sink current stage1 fell by 0.1 V. In unity gain on the extracted bias cell, the one-finger core drew 14.7, 16.6 and 13.6 uA against 9.15, 8.83 and 9.48 uA for the core of commit 221d59f (typical, slow_cold, fast_hot). These operating points and mirror decks were hand-written and are kept in the run folder only. The tail and sink therefore keep one finger per unit, so that their ratios to the bias cell hold, and only M6, which no mirror sets, is merged, into the fewest fingers within the fitted range. The core of commit 8b786a6 draws the same current as before within 0.01 uA, and its stage1 and offset move by 2.2 mV and 0.03 mV at most. Fewer devices in the tail and sink would need a wider unit in the bias cell and in both mirrors, which changes their sizes.

**Phase-2 margin collapsed on the 387 um core.** On the filter's loop bench the unit DAC's core gave 37.1, 24.6 and 28.0 deg for OTA1, OTA2 and OTA3 in phase 2 at typical, with crossovers of 11.8 to 13.4 MHz, against 94.5, 95.3 and 96.0 deg at 5.6 MHz on the schematic and 92.7, 92.9 and 94.3 deg at about 6 MHz for the core of commit 85cae74 (`signoff sim signoff/spodix.toml loop --corner typical` on the integration branch at its merge of commit 221d59f, extracted OTA, and with `--schematic`). Copies of that run with parts of the extracted core's wiring capacitance deleted gave 95.1, 95.8 and 96.5 deg with all of it deleted, 82.7, 79.2 and 83.9 deg with only the capacitance on mid_p and mid_n deleted, and under 24 deg with only that on stage1 and mirror, or on inn, inp and out, deleted. core_phase_margin, which runs OTA3 in phase 1 only, did not see it. The Miller capacitor feeds back into mid_p, where the top device of the pair (about 30 uS at 1 uA) and the node's capacitance form a pole. In phase 2 out carries little load and the loop crosses near 6 MHz, close enough to that pole that the loop gain most likely peaked there and crossed over at twice the frequency. The 387 um DAC row had stretched every track to the trunk field, so mid_p carried 269 fF in all, with 62 fF to vss and about 35 fF each to stage1, mirror, tail, leg0 and t0_b, and each leg, which an on switch ties to a mid node, carried 100 to 140 fF. The DAC is now folded into four rows of 10 um devices, every row is placed against the trunk field, and the core's nets take the trunks nearest the rows (see the start of this section). The steering switches sit in the row below the input pair. The Miller capacitor is fed on Metal5 and TopMetal1, so that mid_p has no feed track in Metal3. From the extraction of commit dab97d4:

| Figure | Core of commit 221d59f | Commit dab97d4 |
|---|---|---|
| Cell | 387.3 x 139.4 um (53,970 um2) | 156.5 x 168.0 um (26,294 um2) |
| MOS devices in the extracted core | 86 | 89 |
| Wiring capacitance | 3,302 fF | 1,019 fF |
| mid_p, total (to vss) | 269 fF (62 fF) | 47 fF (18 fF) |
| mid_n, total (to vss) | 152 fF (26 fF) | 29 fF (8 fF) |
| stage1 | 228 fF | 38 fF |
| out | 181 fF | 56 fF |
| leg5, leg4, leg3, leg0 | 140, 134, 127, 116 fF | 28, 26, 25, 27 fF |

The filter's loop bench on the extracted core (`signoff sim signoff/spodix.toml loop --corner typical,slow_cold,fast_hot`, with the OTA, gates and bias cell extracted, the same figures to 0.1 deg on the tree of commit dab97d4 and on commit 8d59e94) gives, in degrees with the crossover in MHz:

| Corner | OTA1, phase 1 | OTA2, phase 1 | OTA3, phase 1 | OTA1, phase 2 | OTA2, phase 2 | OTA3, phase 2 |
|---|---|---|---|---|---|---|
| typical | 98.6 at 3.5 | 96.7 at 2.6 | 93.8 at 2.2 | 94.8 at 5.7 | 95.4 at 5.8 | 96.3 at 5.8 |
| slow_cold | 92.8 at 3.4 | 89.3 at 2.5 | 95.7 at 2.4 | 80.0 at 5.0 | 81.7 at 5.3 | 83.3 at 5.3 |
| fast_hot | 98.9 at 3.5 | 97.3 at 2.6 | 93.0 at 2.1 | 96.5 at 5.8 | 96.6 at 5.9 | 97.5 at 5.9 |

The phase-2 margins at typical are within 0.3 deg of the schematic's. The lowest, 80.0 deg for OTA1 in phase 2 at slow_cold, is the quarter-size reset switch's case (see Gate and bias layouts), as before. `signoff run signoff/spodix_ota.toml -j 1` on commit dab97d4 finds no violation in the kit's KLayout deck, matches all four cells in LVS (81 devices in the OTA after parallel fingers merge), still catches the planted lvs_finger fault and ends in SIGNOFF PASS. Its core_phase_margin is 93.7 deg at 2.28 MHz at typical, 95.1 deg at 2.51 MHz at slow_cold and 92.7 deg at 2.25 MHz at fast_hot, against 90.2, 91.8 and 88.6 deg for the core of commit 8b786a6. The 1 kHz tone at typical (`signoff sim signoff/spodix.toml tone_1k --corner typical`, commit dab97d4, clock generator, comparator and kit cells from their schematics) gives -3.071 dB, 32.74 uA and an output offset of +0.24 mV, and took 325 s of CPU time. On commit 8d59e94, with the later clock generator merged, it gives -3.090 dB, 32.75 uA and -0.20 mV.

**The kit's device generators broke the KLayout deck.** The first drawn core had 260 markers in eight rules. The gate contact sat too close to the drain and source contacts of the 0.13 um devices (M1.b, M2.b, V1.b), the guard ring was within 0.3 um of the gate once the top gate contact was left out (pSD.i, pSD.j, M1.e), the Metal1 of the 0.15 and 0.3 um wide strips was under the area rule (M1.d), and the wells of neighbouring PMOS devices were 0.08 um apart (NW.b). The script now passes gate_to_polycont = 0.36 um and a guard distance of 0.4 um (0.7 um for devices under 0.5 um wide) to the generator, widens the Metal1 of narrow strips and leaves 1.8 um between PMOS devices, and the deck finds nothing.

**plot pnm drew an empty picture.** Under `magic -dnull` no display styles are loaded, so `plot pnm` wrote a white image. layout/picture.tcl therefore flattens the cell and paints its layers itself before the PNG is written with tcllib's png package.

## Gate and bias layouts

The transmission gates and the bias cell are drawn in the same way as the OTA core, by layout/tgate.tcl, layout/tgate_small.tcl and layout/bias.tcl. The placement and channel routing of the OTA script now sit in layout/devices.tcl, which all four scripts source, and `make layout` builds every cell. Each script works in a folder of its own (build/layout/CELL/) and writes build/layout/CELL.gds, because it empties that folder before it starts. Every port is labelled on its Metal4 trunk with the schematic's name.

Each gate has its NMOS switch and dummy (M1, M3) in a row over vss and its PMOS switch and dummy (M2, M4) in a row over vdd. The gates' drains and sources do not climb to a channel as in the OTA. Side a leaves each switch on the left, on a Metal2 strap to a Metal4 trunk left of the rows, and side b leaves on the right, on a Metal2 strap over the dummy to the first trunk of the field. Only the gate contacts drop to channels below the rows. No a and b wires run side by side or on top of each other outside the devices, so no shield is needed between them. The devices of the gates take Via1 on 30% of each strip, where the OTA and bias devices take it on the whole strip. The bias cell has three rows: the 2/2 um lower devices, the 8/1 um upper devices and the four 4/2 um PMOS devices. Every NMOS is one finger of the OTA sinks' own unit, so that the mirror ratios hold, and the reference, the PMOS copy and the three lines stand in columns, so that the lines are drawn alike. The three 20 x 20 um decoupling capacitors CD1 to CD3 are stacked right of the trunks. Each bottom plate is fed from vss on a Metal5 strip, and each top plate by TopMetal1 from a TopVia1 on a Metal5 island at its line's trunk. Both feeds pass above the Metal3 tracks of the trunk field, so they need no free band as the OTA's feeds do. doc/tgate_layout.png, doc/tgate_small_layout.png and doc/bias_layout.png show the cells (`make picture`).

`signoff run signoff/spodix_ota.toml` on commit f497046 finds no violation in the kit's KLayout deck in any of the four cells, matches all four in LVS, still catches the planted lvs_finger fault and ends in SIGNOFF PASS. The sizes and wiring capacitances below come from that run, on the extracted layout:

| Cell | Size (um) | Area (um2) | Devices | Wiring capacitance (fF) | a to b (fF) |
|---|---|---|---|---|---|
| tgate | 14.0 x 22.6 | 317 | 4 | 16.9 | 1.09 |
| tgate_small | 14.0 x 17.0 | 238 | 4 | 12.7 | 0.27 |
| bias | 61.7 x 69.2 | 4,270 | 17 | 169 | |

The bias lines vb1, vb2 and vb3 carry 39.9, 40.2 and 35.7 fF of wiring, within 5 fF of each other and against 0.6 pF of decoupling each. Neighbouring lines couple by 11.9 fF (vb1 to vb2) and 11.0 fF (vb2 to vb3), under 2% of that decoupling. In tgate, side b (the dummies' side) carries 5.9 fF and side a 3.6 fF. What is left of the a to b coupling lies inside the devices, where the drain and source strips of each switch face each other 0.38 um apart.

The same run judges core_phase_margin with all four cells extracted. ota_loop gives:

| Corner | Phase margin (deg) | Crossover (MHz) | Gates and bias from their schematics, commit 27be4dd (deg) |
|---|---|---|---|
| typical | 92.4 | 2.25 | 91.9 |
| slow_cold | 93.7 | 2.47 | 93.0 |
| fast_hot | 91.4 | 2.22 | 91.1 |

The run of commit eaec56d, with the earlier gates, gave the same margins to 0.1 deg.

The filter's loop bench with all four cells extracted, in their first drawing (`signoff sim signoff/spodix.toml loop --corner CORNER`, commit 6132659), gives:

| Corner | Lowest phase margin (deg) | Where | Crossover (MHz) | OTA3 in phase 1 (deg) |
|---|---|---|---|---|
| typical | 92.5 | OTA1, phase 2 | 5.98 | 92.6 at 2.13 MHz |
| slow_cold | 77.9 | OTA1, phase 2 | 5.02 | 94.6 at 2.32 MHz |
| fast_hot | 91.8 | OTA3, phase 1 | 2.11 | 91.8 at 2.11 MHz |

The phase-2 margins at slow_cold are well below the 92.4 deg that the CI run of commit d962ca7 gave at every corner on the schematic. The same bench at slow_cold on commit 6132659 gives 80.0 deg with every cell from its schematic and 78.5 deg with only the OTA extracted, so most of the loss most likely came with the quarter-size reset switches (34 kOhm at vcm at slow_cold), and the drawn gates and bias cell add 0.6 deg.

The 1 kHz tone at typical (`signoff sim signoff/spodix.toml tone_1k --corner typical`, clkgen and comparator from their schematics) gives:

| Run | gain_db (dB) | idd_ua (uA) | Output offset (mV) |
|---|---|---|---|
| commit 6132659, all four cells extracted | -3.80 | 32.7 | -1.14 |
| commit 6132659, only the OTA extracted | -3.05 | 32.7 | +0.74 |
| commit 6132659, every cell from its schematic | -3.04 | 32.7 | +0.67 |
| commit eaec56d, all four cells extracted, gates redrawn | -3.48 | 32.7 | +2.01 |
| commit f497046, all four cells extracted, gates strapped sideways | -3.11 | 32.7 | -0.82 |

The same tone at fast_hot on commit f497046 (`--corner fast_hot`, all four cells extracted) gives -3.35 dB, 34.2 uA and an output offset of -0.79 mV.

**Coupling across the open plate switch cost 0.75 dB at 1 kHz.** With the first drawn tgate_small the 1 kHz gain at typical fell from -3.05 dB to -3.80 dB, outside the -3.5 to -2.5 dB of the specification. The tone with only tgate_small and the OTA extracted gave -3.78 dB on the same commit, so the bias cell and tgate moved it by no more than 0.03 dB. The cause is the 4.0 fF of wiring between a and b, across a switch that is open while its plate floats, which most likely lets each OTA output step reach the held charge. With that one capacitor taken out of the extracted netlist by hand and the deck rerun, the gain was -3.05 dB again. The a and b trunks sat side by side and the a and b tracks ran 0.7 um apart. The gates now have vss, on, onb and vdd between the a and b trunks and tracks at twice the pitch, which brings the coupling down to 2.2 fF in tgate_small and 3.6 fF in tgate (from 5.7 fF). The rest comes from the drain and source stubs of each device, which climb side by side to the channel above. With those gates the gain was -3.48 dB, inside the limit by only 0.02 dB, and the tone's output offset moved from +0.67 mV on the schematic to +2.01 mV. a and b now leave each switch on opposite sides, on Metal2 straps to trunks on opposite sides of the cell, and Via1 covers 30% of each strip. That brings the coupling down to 0.27 fF in tgate_small and 1.09 fF in tgate, all of it inside the devices, and the gain at typical back to -3.11 dB.

**A Metal2 notch under the b strap.** The first strapped tgate_small ran the NMOS row's b strap at the height of the switch's strip, which lies 0.19 um below the dummy's, so the strap passed 0.05 um above the dummy's gate contact (M2.b). Each strap now runs at the highest strip centre of its net in the row, which keeps it clear of every gate contact below.

## Switches and clocks

**Transmission gate of 110 kOhm at slow_cold.** The first gate left its resistance at vcm far above the 8 kOhm budget for switches inside an OTA loop. The gate is now a 2/0.3 um NMOS beside a 6/0.2 um PMOS with half-size dummies on the virtual-ground side. It measures 6.3 kOhm at vcm at slow_cold and 1.5 kOhm at typical, and its injected charge is -0.005 to +0.05 fC.

**Non-overlap gap of 20 ns.** The first clock generator made its gap from gate delays alone, which gave 20 ns against the 50 to 200 ns of the first timing plan. A starved pull-down discharging a 300 fF MIM capacitor then set each gap, at 94 to 112 ns over the corners. That ramp was later found to cost most of the CPU time of every run, and the gap only has to cover skew and edge times, so the present generator (below) is back to gate delays.

**Input switches opened while the plates still sampled.** In the first clock generator every phase-1 switch opened on one phase, whose edge fell in 0.54 ns. The input switches' charge kick then moved the OTA outputs while the floating plates that sample them were still connected, which put a term in in(n-1) into each OTA's charge equation. The filter rang at |z| = 0.951 and gave -2.32 dB at 1 kHz. The generator now has an advanced phase pa for the five plate switches and the out switch, and the input-branch switches open on p1 about 4 ns later. Phase 2 (the vcm switches and the resets) starts one gap after p1. Each gap and the advance come from one long-channel inverter (12 um and 6 um) followed by a sharp one, so no node ramps for more than about 10 ns. Each phase and its complement come from one node, through a 0.2/0.4 um inverter on one side and an always-on pass gate on the other, so their edges match. The clkgen bench (`signoff sim signoff/spodix.toml clkgen --corner typical,slow_cold,fast_hot`, schematic, commit 3b1cd96) gives gaps of 9.48 to 11.16 ns, an advance of 3.54 to 4.93 ns and complement skews of -68 to +39 ps at the three corners. A skew of up to 245 ps appeared there at first, but that was the time step, and the bench now runs at reltol = 1e-5.

**Controls moved inside phase 1.** The trim logic's outputs move a few to 20 ns after the clk edge that launched them, which with gaps of 10 ns lands inside phase 1. run, ramp and sel now leave the logic on the falling edge, and the clock generator passes run and ramp through static latches that are transparent while p2 is high, so a reset or short switch changes only in phase 2. The clkgen bench drops run in the middle of a phase 1 and sees OTA2's reset follow 14.6 to 18.2 ns after the next falling clk edge.

**Comparator strobed every period.** The comparator decided at every falling edge while the filter ran and kicked vcm by about 25 mV. The strobe is now held high while run is high, so the latch keeps one static decision with its input parked on vss, and it strobes only in the search.

### Clock generator for the closed-loop search

In the closed-loop search the OTA under trim keeps its reset switch open and its short switch and trim-feedback path closed in both phases, so nothing in the ladder switches during a decision. The generator therefore drives the search controls as static levels that move only in phase 2. Every device is evaluated at every Newton iteration of every bench, so the generator is kept small. It has 147 MOS devices, two MIM capacitors and 20 wire estimates, against 123 MOS devices in the generator of commit 3029320 and 138 in that of commit 85cae74.

clk drives the gates directly, without an input inverter. A first delay stage delays only the falling edge of clk by the advance (advanced), and a second stage delays advanced on both edges by a gap (delayed). Each stage switches a long device with a static gate through a minimum-length device at the rail, and a MIM capacitor on the delay node sets the delay with it. pa is a NAND of clk, delayed and free, p1 a NAND of advanced, delayed and free, and the internal phase 2 a NOR of clk and delayed. hold is a NAND of the three sb lines, so it is high while any ramp is latched, and free is its complement. Each phase pair comes from one node through a small inverter and an always-on pass gate, each followed by an equal output stage. For p2 the output stages are a NAND with free and a NOR with hold. The reset phase (reset_phase and reset_phase_b) is taken from the same internal phase 2 through a NAND with run_f and a NOR with run_fb.

run and the three ramps pass through latches that are transparent in the internal phase 2 only, which give run_l and rampk_l. run_f is run_l one period later. A latch clocked by p1 and p1b takes run_lb in phase 1, and a second latch passes it on in the internal phase 2. The outputs then follow this table.

| Output | While the filter runs | Settling or flush period (no ramp latched) | Decision of OTA k (rampk_l high) |
|---|---|---|---|
| pa, pab | advanced phase 1 | advanced phase 1 | off |
| p1, p1b | phase 1 | phase 1 | off |
| p2, p2b | phase 2 | phase 2 | on |
| rk, rkb | phase 2 | on in both phases while run_f is low | off |
| the other resets | phase 2 | on in both phases while run_f is low | on |
| sk, skb | off | off | on |
| strobe | high | low in phase 1 while run_l is low | low in phase 1 |

run_f falls one period after run_l, so the first settling period after run falls still resets in phase 2 only, which the search does not mind. It rises one period after run_l, so every OTA stays in reset through one whole period in which pa, p1 and p2 run, whatever state the search was in when run rose. This is the flush period that ends a search, and it also follows a reset in the middle of a decision, where the logic raises run and drops every ramp at once (R36). Because p1 and p2 are held only while a ramp is latched, the input switches run in every settling and flush period, and the differentiating input plates no longer float through the whole search (R35).

Each ramp latch writes a node that feeds a matched driver like the phases, so sk and skb move together (R24), and a weak long-channel pass gate from sk holds the node. The delay from the falling clk edge to sk takes the place of the retiming of sel (R23). The reset lines are reset_phase and reset_phase_b passed through a pass gate that sk opens, with a pull-down on rk and a pull-up on rkb. p2 no longer feeds the reset lines, so it no longer dips at the end of a decision, which cost 5% of vdd in the generator of commit 3029320.

The flush latches have no reset. The logic holds run high at power-up, and both latches follow it within the first period, because the phase-1 latch opens in the first phase 1 and the phase-2 latch at the next phase 2. The operating point can leave the phase-1 latch in either state. In the clkgen bench it comes up running at typical and ff_hot_low, and in the search state at the other five corners, where the first phase 1 is then a flush with every reset on. A .ic in the schematic cannot fix this, because signoff takes only the devices of a cell.

The clkgen bench drops run in the middle of a phase 1, and one period later raises ramp1 for one period, again in the middle of a phase 1. ramp1 then falls as run rises, as after a reset in the middle of a decision. The edges are timed two periods in, so that the power-up state of the flush latches cannot shift them. Besides the gaps, the advance and the skews, the bench prints these figures:

| Figure | What it measures | Row |
|---|---|---|
| control_delay_ns | falling clk edge to each edge of s1 | control_retiming, 0 to 40 ns |
| hold_pct | how far each held line strays from its rail: the resets open in the second period, p1 and p2 in their phases in the settling period, pa and p1 off, p2 on, r1 off, s1 on and r2 on through the decision, every reset on while pa, p1 and p2 run in the flush period, and the strobe | clock_hold, 10% of vdd |
| flush_periods | falling clk edge after run rises to the first fall of r1, in clock periods, which is 1.5 when r1 stays on for one whole period and then follows phase 2 | clock_flush, 1.45 to 1.55 |
| rail_excursion_v | largest excursion of any generator node beyond either rail over the whole run | clock_rail_excursion, 0.3 V |

A control block after the run finds rail_excursion_v. Its node list holds every net of the generator, and `make unit` checks the list against build/xschem/clkgen.spice. A net that the run lacks is an ngspice error, which voids the run. The loads are those of the closed-loop ladder: five small gates and one full gate on pa, four full gates on p1, two on p2, one small gate on each reset line, and three small gates, one steering gate of 0.5/0.5 um and one inverter input on each short line. `signoff sim signoff/spodix.toml clkgen --corner typical,slow_cold,fast_hot` and `signoff sim benches/crossings.toml clkgen --corner ff_hot_low,ss_cold_high,ff_slow_passives,ss_fast_passives`, both on commit 8a91a81 (schematic generator and comparator, extracted gates), give:

| Figure | typical | slow_cold | fast_hot | ff_hot_low | ss_cold_high | ff_slow_passives | ss_fast_passives |
|---|---|---|---|---|---|---|---|
| Gap after phase 1 (ns) | 9.01 | 12.36 | 7.25 | 9.46 | 7.86 | 8.42 | 10.67 |
| Gap after phase 2 (ns) | 8.01 | 10.15 | 7.21 | 8.88 | 7.07 | 8.40 | 8.73 |
| Advance (ns) | 2.67 | 3.83 | 2.00 | 2.73 | 2.36 | 2.37 | 3.29 |
| Skew of the 11 measured pairs (ps) | 0.6 to 21.7 | -12.1 to 30.8 | -17.3 to 19.4 | -31.4 to 28.3 | -5.1 to 20.9 | -18.5 to 23.1 | -12.1 to 32.8 |
| Falling clk edge to s1 on and off (ns) | 13.04, 12.95 | 18.27, 18.13 | 10.23, 10.17 | 13.49, 13.40 | 11.55, 11.47 | 11.81, 11.74 | 15.98, 15.84 |
| Worst held line (% of vdd) | 0.61 | 0.56 | 0.59 | 0.57 | 0.61 | 0.55 | 0.60 |
| Flush (clock periods) | 1.50003 | 1.50005 | 1.50003 | 1.50003 | 1.50003 | 1.50003 | 1.50005 |
| Largest excursion beyond a rail (V) | 0.187 | 0.201 | 0.161 | 0.147 | 0.226 | 0.161 | 0.199 |
| pa fully off after the falling clk edge (ns) | 0.77 | 1.21 | 0.54 | 0.71 | 0.78 | 0.56 | 1.18 |

Every row is met at every corner. The largest excursions are charge kicks on stack nodes, once a decision (see Stack nodes kicked past the rails). The delay nodes themselves stay within 0.1 V of the rails. With the closed-loop search in the ladder, tone_1k at typical gives -3.089 dB and 32.76 uA, and the reset bench -0.51 mV (`signoff sim signoff/spodix.toml reset tone_1k clkgen --corner typical` on commit 01d082b).

`make clkgen-cpu` compares the CPU time of two generators. It netlists the clock generator of commit 85cae74 (or CLKGEN_REFERENCE) as clkgen_reference and runs a 10-period deck of each generator with the bench's loads at typical, both at once so that they share the machine's load, in three rounds, and prints the least analysis time of each. The deck now raises run again at the end of the decision. On commit 8a91a81, with other runs loading the machine, the generator took 13.47 s and 10,269 transient iterations against 12.75 s and 10,552 iterations for commit 85cae74 (ratio 1.056), and 14.07 s against 12.85 s and 11,088 iterations for the 123-device generator of commit 3029320 (`make clkgen-cpu CLKGEN_REFERENCE=3029320`, ratio 1.095). An earlier pair of runs on the same netlist gave ratios of 1.086 and 1.020, so single figures spread by several percent, while the iteration counts repeat exactly. Counting device evaluations as devices times iterations, with the 146 MOS devices of the loads in both decks, the whole deck costs 1.004 times that of commit 85cae74 and 1.009 times that of commit 3029320. The 24 devices of the flush and hold logic are thus paid for by 7% fewer iterations, most of which the delay stages save. On the earlier stimulus, which left run low, the generator of commit 3029320 took 10,070 iterations and that of commit 85cae74 10,882.

**Short lines skewed by a pass gate on the load.** The first short driver took s from a small inverter and sb from an always-on pass gate, both straight on the lines, which saves two devices per OTA. A pass gate conducts poorly near mid-supply at slow_cold, so sb lagged s by up to 193 ps there, against 64 ps at typical (hand copies of the bench, not kept). Each branch now ends in an output inverter, as the phase drivers do.

**Slow latch node skewed the short pair.** With the ramp latch's input gate at the run latch's 0.3/0.3 um, the latch node rose in 0.8 ns at slow_cold, because it also carries the driver's inputs and the keeper. The pass-gate branch follows the node's slope and the inverter branch does not, so sb lagged s by 141 ps. An input gate of 0.6/1.2 um brought the pair within 32 ps.

**Latch clocks skewed p2.** With all four latches clocked from the internal phase 2 and the small inverter's output, p2b led p2 by 109 ps at slow_cold, because the latch gates loaded one branch of the p2 driver more than the other. The latches' NMOS gates now hang on the pass-gate branch and their PMOS gates on the small inverter, and that driver's small inverter and pass gate are twice as wide as for pa, which brought the p2 skews at slow_cold to -15 and -20 ps.

**Delay nodes kicked past the rails.** When a delay stage's switch turns on at the rail, its long device's channel charge changes at once in the simulator's quasi-static model, and part of it is taken from the delay node. In the generator of commit 3029320 the advance node reached -0.52 V at slow_cold and the gap node 2.10 V at fast_hot on a 1.32 V supply, and the trim runs that stopped did so 13 to 18 ns after rising clk edges while the gap node moved (see Simulation). The kick is about half the channel charge over the node's capacitance. For a given delay, with the device's resistance proportional to L/W, it grows with L squared and does not depend on W or on the capacitance. Each delay node now carries a MIM capacitor, 4.5 x 4.5 um (30 fF) on the advance node and 8 x 8 um (96 fF) on the gap node, and the long devices are 0.6/2 um for the advance and 0.6/2 and 0.3/4.5 um for the gap, instead of 0.6/8, 0.6/5 and 0.3/12.5 um. The delay nodes then stay within 0.1 V of the rails at all seven corners (node ranges of hand copies of the edge bench, not kept). Splitting a long NMOS into two series halves pushed their middle node to 10.5 V in the first cut, so each stage keeps one long device. Two other structures were weighed. With the switch between the long device and the node, the device's channel would stay charged and dump onto the node when the switch closes, which loses most of the delay. A hand copy with a driver, a 0.5 um rppd resistor and a MIM capacitor in each stage (60 and 100 um of resistor, 96 and 150 fF, delays not yet tuned) kept every delay node within 0.02 V with three MOS devices fewer, but took 10,191 iterations in the 10-period CPU deck (then with run held low to the end) against 9,707 for the capacitor-loaded long devices and 10,070 for the first cut, and needs 60 to 120 um of resistor, so the long devices stay. Note that a single-stage delay ramps its node for about as long as the delay. At typical the gap node takes 15.7 ns from 10% to 90% of vdd, against 13 to 14.6 ns in the first cut, and the restoring inverter makes the sharp edge. You should still look here first if a transient stops within about 15 ns of a clk edge.

**Stack nodes kicked past the rails.** In the generator of commit 3029320 the held input of each NAND sat next to the output. While p1 was held, the nodes below it floated, and the channel charge of the advanced device pushed them to -0.42 V at slow_cold at every falling edge. The held inputs of pa and p1 now sit at vss. While they are held, every node above them follows the output up, and a device that turns off later only lowers a high node. The node just above the held input still takes the channel charge of that input's own device once, when a ramp is latched, and reaches -0.21 V at ss_cold_high. The NOR of the reset-phase complement has run_fb at vdd for another reason (below), and its node below run_fb reaches 0.23 V above vdd at ss_cold_high when the search starts, the largest excursion of the generator. Both stay well short of the junctions' turn-on.

**Flush latch nodes kicked by the gates they drive.** With run_f and run_fb on the devices next to the outputs of the reset-phase NAND and NOR, the output swings coupled through their gate-drain capacitance into the weakly held latch nodes, which reached 0.21 V above vdd (run_f, fast_hot) and 0.24 V below vss (run_fb, ss_fast_passives). Both now drive the device at the rail, and phase2_n and phase2_pass sit next to the outputs.

**Pairs skewed once the reset phase was split from p2.** With p2 and the reset phase both taken from the internal phase 2, the phase-2 driver carries twice its earlier load, and rb led r by up to 169 ps at slow_cold, and p2b led p2 by up to 103 ps. The driver's small inverter went from 0.5/1 um to 0.75/1.5 um, the NMOS of the p2 NAND from 2 to 1.6 um, and that of the reset-phase NAND from 3 to 1.35 um. The r pair is sensitive to that last width: at slow_cold its falling-edge skew is +62 ps at 1.5 um and -46 ps at 1.2 um.

**A skewed flush latch could not be written.** To make the operating point come up running, the phase-1 latch was first skewed, with a 1/0.15 um inverter and a 0.3/1 um keeper NMOS against a 0.15/2 um keeper PMOS. The operating point then came up running at all seven corners, but at slow_cold the 0.3 um input pass gate held the node at 0.33 V against the keeper, so the latch never took the search state, and r1 fell half a period after run rose (flush_periods of 0.5 at slow_cold, ss_cold_high and ss_fast_passives). The latch is now sized as the run latch, and its power-up state is left to the operating point, which picks either state depending on the corner and on small changes of sizing. A .ic on the latch node fixed the state in hand decks, but signoff drops it with the rest of a cell's netlist that is not a device.

## Comparator

The comparator is a preamplifier ahead of the StrongARM latch and the set-reset latch of the first design. The search reads the OTA under trim at vcm + 11 vos on the tap of its trim-feedback chain, so the comparator's own offset counts divided by G, and the plan allows it 0.5 mV sigma input-referred. The preamplifier's gain divides the latch's offset, and its outputs, not the tap, take the latch's kickback. The preamplifier runs only while en is high. While the filter runs, en is low, its tail is cut, and the latch holds q low with clk high, parked by a small PMOS from outp to vss (see Simulation, The power-up stop).

| Port | Use |
|---|---|
| vdd, vss | supplies |
| inp | tap of the trim-feedback chain, through the multiplexer |
| inn | vcm |
| clk | strobe, low for precharge in phase 1 of the search, rising at its end, high while the filter runs |
| q | 1 when inp is above inn, held until the next strobe, drives one sg13g2_inv_1 |
| en | high in the search only |
| vb | an NMOS gate line of the bias cell, which sees only the two gates of the tail unit |

The devices were sized as follows:

| Devices | Size (W/L, um) | Reason |
|---|---|---|
| MP1, MP2, input pair | 128/8, 16 fingers | 1024 um2 each, so the pair alone gives about 0.19 mV sigma with the kit's 3.9 mV um, in weak inversion at 0.5 uA a side, in fingers of 8 um, the widest the model covers |
| MTT over MTB, tail | 8/1 over 2/2 | one bias unit on vb, 1 uA |
| MEN | 1/0.13 | cuts the tail while en is low |
| MD1, MD2, diode loads | 3.4/10 | long and narrow, so the loads' gm and mismatch stay small, while their Vsg still leaves the outputs at 0.54 V at slow_cold, at the 10 um length the model covers |
| MX1, MX2, cross-coupled loads | 2.9/10 | return 0.85 of the diode current as positive feedback, for a gain of 18 to 21 without hysteresis |
| MPK | 0.5/0.13 PMOS | pulls outp to vss while en is low, so that the latch has one operating point |
| CN, CP | 18 x 18 cap_cmim | 0.5 pF on each output takes the latch's kick, and the outputs still settle within a few us |
| M1, M2, latch pair | 8/1 | half the area of the first design, to halve the charge that it kicks back |
| other latch and output devices | as in the first design | |

DC operating points of the preamplifier alone (a deck in the run folder, not kept) give a gain of 18.8 at typical, 20.9 at slow_cold and 17.8 at fast_hot, with the outputs at 0.73, 0.54 and 0.92 V and the pair's sources at 0.47, 0.33 and 0.60 V. A DC Monte Carlo of the preamplifier alone gives 0.23 mV sigma at fast_hot (150 samples). The rest comes from the latch, mostly from its cross-coupled devices, divided by the gain.

### Threshold bench

benches/comparator.sp drives the tap as the search does. A bench source behind 5 kOhm and 1.5 pF stands for the OTA's output (about 1/gm of its output stage, and its feedback and plate capacitors). It reaches the tap through one tgate_small unit, and the tap reaches vcm through eleven more (nine always on, the switched unit and the short switch), with the park unit open. vcm comes from vdd/2 through 1 kOhm with 2 pF of cap_cmim, vb from the bias cell on a 1 uA reference, and clk and en from kit inverters driven through 100 Ohm with 2 ns edges. After one decision, clk stays high with en low for most of a period, as while the filter runs. Then y steps by 0.3 mV from -2.7 to +2.7 mV and back, 2 us after each decision, and the comparator decides once a period (26.462 us), with clk low for the second half of each period. benches/comparator_post.tcl reads tap minus vcm 5 ns before each rising clk edge and q 5 ns before the next falling edge. The midpoint of the two inputs around each change of q is printed as cmp_threshold_mv, first for the rising and then for the falling sweep, with half their distance as cmp_resolution_mv. A run in which q changes more than once on a sweep, never changes, changes without a step of the input, or is left between the rails fails. The bench also prints the largest move of the tap within 1 us after the strobe (cmp_kickback_mv) and after the precharge edge (cmp_kickback_precharge_mv), and the comparator's supply current with en high over whole periods (cmp_idd_ua) and with en low (cmp_idd_off_na).

The row cmp_threshold holds every value to -2 to 2 mV over 30 mismatch samples at slow_cold and fast_hot. You run it with `signoff sim signoff/spodix.toml comparator --corner slow_cold,fast_hot --samples 30`. The figures below come from that command and from one nominal run at typical (`--corner typical --samples 0`), both on commit 666b98f, on the schematic (with the extracted tgate_small and bias cells):

| Figure | typical, nominal | slow_cold, 30 samples | fast_hot, 30 samples |
|---|---|---|---|
| cmp_threshold_mv | -0.13 | -0.41 to 0.68 | -0.61 to 0.85 |
| Threshold sigma (mV) | | 0.28 | 0.37 |
| Samples whose two sweeps differ | | 0 | 2, by one step |
| cmp_resolution_mv | 0.13 | 0.13 to 0.14 | 0.12 |
| cmp_kickback_mv | -1.44 | -0.83 to -0.75 | -2.17 to -2.08 |
| cmp_kickback_precharge_mv | 1.60 | 0.76 to 0.85 | 2.45 to 2.59 |
| cmp_idd_ua | 1.09 | 0.88 to 1.21 | 1.09 to 1.34 |
| cmp_idd_off_na | 8.7 | 3.7 to 4.5 | 113 to 130 |

The row was met. The means are 0.05 mV at slow_cold and 0.08 mV at fast_hot. In the two fast_hot samples whose sweeps differ, the threshold lies within a few uV of a step of the sweep, so a trace of history moves it by one step. The current with en low is leakage of the latch and logic devices, because in a deck of the comparator alone it stays at 123 to 130 nA at fast_hot whether MEN is 1/0.13, 1/0.5 or 0.5/1 um. A run takes about 9 CPU seconds of ngspice (8.8 s for the typical run), and the 60 mismatch runs took 618 CPU seconds with signoff's own work.

The loads were first 4/12 and 3.4/12 um and the input pair had 8 fingers of 16 um, outside the kit's model range of L = 0.13 to 10 um and W = 0.15 to 10 um a finger. With the loads at 3.4/10 and 2.9/10 um, the pair in 16 fingers and the park device added, the same command (commit 11685f1) gives cmp_threshold_mv of -0.41 to 0.68 mV at slow_cold and -0.61 to 0.61 mV at fast_hot, sigmas of 0.29 and 0.36 mV, a kick at the strobe of -0.88 to -0.80 mV and -2.33 to -2.24 mV, and 0.88 to 1.34 uA with en high.

**Offset of 0.48 mV sigma at fast_hot.** With a 64/8 um input pair and the cross-coupled loads at 0.7 and then 0.8 of the diode width, the bench gave 0.56 and then 0.48 mV sigma at fast_hot (28 and 29 samples, `signoff sim` of the working tree). The latch's share was larger than its input pair suggested. In hand copies of the bench (not kept), mismatch on the latch alone gave 0.28 mV at fast_hot (30 samples), mismatch on M3 to M6 alone 0.29 mV (20 samples) and on the latch pair alone 0.15 mV (30 samples). Four times the area for M3 to M6 brought that part only to 0.25 mV. The cross-coupled loads now return 0.85 of the diode current and the input pair is 128/8 um, which gives 0.37 mV.

**Kickback of -4.3 and +8 mV at the tap.** With the first design's 16/1 um latch pair and nothing but gates on the preamplifier outputs, the tap moved by -4.3 mV at the strobe and +8 mV at the precharge edge at typical (a hand copy of the bench, not kept). The channel charge of the latch pair, thrown onto the preamplifier outputs, was coupled through the input pair's Cgd. An 8/1 um latch pair and 0.5 pF on each output brought it to -1.3 and +1.5 mV.

**Strobe edges stepped over.** ngspice 45 skips some corners of a repeating pulse source, and of a pwl source that repeats from a later time (r > 0), and takes one step of 10 to 60 ns across the edge. The latch then resolves inside that step, and some decisions came out wrong. The bench therefore lists every edge of the strobe.

**Timestep too small at strobe edges.** At reltol = 1e-3, 4 of 60 mismatch runs stopped at a strobe edge with 'timestep too small', and at 5e-4 one of 60 still did (fast_hot sample 15, at a precharge edge). A breakpoint 100 ns ahead of each edge, which kept the steps before it at 10 to 40 ns, did not cure that run, so a long step before the edge is not the cause. A 20 fF wire load on clk, which stands for the strobe line from the clock generator, cured it, and with that load and reltol = 5e-4 all 60 runs ended. The cause is not found.

**Set-reset latch balanced at the operating point.** The operating point leaves q and qb at vdd/2, and in that state the set-reset latch loads the StrongARM outputs unequally during the first decision. In a deck of the comparator alone at fast_hot, the first decision came out wrong with 1 mV at the input. The bench starts q low with .ic.

**SR latch stuck with a NAND latch.** The StrongARM outputs precharge high, and a NAND SR latch fed from them held its last state in both phases. The latch is now a NOR pair driven through buffers, so it follows each decision.

**Metastable decisions in normal running.** While the filter runs, the comparator input sat at vcm with the multiplexer open, and its decisions went metastable every period. A park switch now ties the comparator input to vss whenever run is high.

## Ladder

**No positive capacitor set with direct branches both ways.** The plan's tridiagonal coupling with direct branches in both directions between neighbouring OTAs gave no set in which every capacitor was positive. The forward couplings (OTA1 to OTA2 to OTA3) are now differentiating branches and the backward couplings are direct, each OTA keeps a differentiating self-loop, and the input feeds OTA1 through a differentiating branch, OTA2 through a direct and a differentiating branch, and OTA3 through a direct branch. The output is inverting, with a DC gain of -1. A non-inverting solution exists but needs a spread of 1463.

**Slowest settling mode of 0.088.** The first accepted set had its slowest phase-1 mode at 0.088 of the OTA unity-gain frequency, below the 0.1 rule. Raising the self-loop coefficients to 3.0 at OTA1 and 7.0 at OTA3 lifted it to 0.101, with det(I + A) = 1.000, a spread of 36.7 and 161.8 units. The ladder fit prints these figures.

## Trim logic

**d_cosim outputs start at zero.** Before the RTL has run, d_cosim drives every output low, so the operating point saw run low and every code at zero. run and the code MSBs now leave the wrapper inverted and are restored by kit inverters, which makes the operating point match the reset state (running, codes at mid-scale).

**Decks ran twice.** In batch mode an ngspice deck with a .control block and no quit runs the analysis again after the block, and the second run cannot restart the Icarus image. Every transient deck now ends its .control block with quit.

## Benches

**Loop bench read the wrong loop.** The first loop bench broke each OTA loop at the output and shared one vcm source between the twelve copies, so the DC bypass of one copy loaded the others. Each copy now has its own vcm source and breaks the loop at the OTA's inverting gate, with 1 GOhm DC paths that hold the operating point.

## Output

**ADC capacitor disturbed the reset of OTA3.** With OTA3's output wired straight to the out pin, the harness's discharged 2 pF ADC capacitor connects at the rising edge of clk, a few gate delays before the reset switch of OTA3 opens. The virtual ground then keeps part of that disturbance, and the trim bench (typical, mismatch sample 1) read an untrimmed offset of 166 mV and a trimmed offset of 232 mV. A 12-period slice with the capacitor discharged to vcm instead read about 10 mV. The out pin now follows OTA3 through a transmission gate closed in phase 1 only, so the ADC capacitor first meets OTA3 when phase 1 starts and its feedback is in place. In phase 2 the out pin is left open.

## Filter response

**Gain at 1 kHz of -2.32 dB at typical.** The first full run of tone_1k (signoff run of commit f166521, typical) fitted -2.32 dB against the -3.01 dB of the ideal set and the -3.5 to -2.5 dB of the specification, and tone_4k gave -35.38 dB against an ideal -37.06 dB. The ringing after done put the complex pole pair at |z| = 0.95 instead of 0.920, and the ladder fit's screen of finite gain, bandwidth and mismatch moved the 1 kHz gain by 0.077 dB at most. The cause was the edge order at the end of phase 1 (see Switches and clocks). With the advanced phase and the ADC clock delayed by 10 ns, `signoff sim` of commit 3b1cd96 gives -3.10 dB at typical and -2.98 dB at slow_cold at 1 kHz, and -36.96, -37.02 and -36.99 dB at 4 kHz (typical, slow_cold, fast_hot), with the output read as described under Trim and offset.

**Gain at 1 kHz of -4.08 dB at fast_hot.** The same runs give -4.08 dB at fast_hot, 0.58 dB below the limit, while the 4 kHz gain there is within 0.07 dB of the ideal set, so the loss sits at the passband edge. It is not the clock generator, because a copy of the ladder driven by ideal pulse phases gave -4.04 dB at fast_hot. The ff devices at 27 C gave -3.64 dB and the tt devices at 85 C gave -3.25 dB in 125-period copies of tone_1k, so the process and the temperature both add to it.

The cause is gate leakage in the dummies of the switches. A dummy is on exactly while its side of the switch floats, and at fast_hot its thin oxide passes current that grows steeply with its gate voltage. DC sweeps of one open tgate at fast_hot (one side held at vdd/2, the other swept from 0.36 to 0.96 V, scripts kept in the run folder only) gave 0.58 nS and 51 pA at vdd/2 on the dummy side, and almost nothing on the other side. Device by device, the two dummies carried about 90% of it, and the off PMOS most of the rest. At typical the same gate gives 0.072 nS. Two effects follow:

- Each differentiating plate holds y(n-1) through phase 2, and the leakage drains 0.65 to 1.4% of it a period on the five plates of 0.6 to 1.4 pF. Against D = 2 sin(pi f/fs) = 0.166 at 1 kHz, that damps the pole pair.
- The reset and virtual-ground short switches have their dummies on the virtual ground, where their 2 x 51 pA is integrated on Cf in every phase 1. This is a DC error of several mV that the open-loop trim cannot see. At typical it is 0.28 pA a switch.

These were the recorded attempts, each a `signoff sim` of tone_1k on a copy of commit 902461e (extracted OTA, other cells schematic):

| Attempt | fast_hot | typical | slow_cold | Offset in tone_1k at fast_hot |
|---|---|---|---|---|
| unchanged | -4.10 dB | -3.12 dB | | 0.18 mV |
| no dummies on the seven plate switches (commit f5950f0) | -1.87 dB | -2.06 dB | | 37.0 mV |
| input plate switches at 0.15/0.3 and 0.45/0.2 um (commit f5950f0) | -4.06 dB | -3.10 dB | | 1.19 mV |
| five output plate switches at half width | -3.59 dB | -3.08 dB | -3.03 dB | -3.80 mV |
| five output plate switches at a quarter width | -3.31 dB | -3.06 dB | -3.03 dB | -6.11 mV |
| quarter width also for the reset and short switches | -3.30 dB | | | 0.97 mV |

Without dummies the injected charge lifts the gain by 1 dB. The input plates hold too little of the response to matter. The quarter-width plate switches met the gain, but the trim bench then gave -7.16 to -5.69 mV of trimmed offset at fast_hot (4 mismatch samples), because the plates' leakage had been cancelling most of the leakage on the virtual grounds. With the reset and short switches also at a quarter width, the trim bench gives 0.57 to 1.36 mV at fast_hot, 0.32 to 1.37 mV at typical and 0.70 to 1.16 mV at slow_cold (samples 1 to 4, 1 to 3 and 1 to 3). These switches are now the cell tgate_small, a quarter of the tgate with half-size dummies. Its 34 kOhm at vcm at slow_cold is over the plan's 8 kOhm budget for switches inside an OTA loop. The budget exists for the pole that Ron makes with Cf and the virtual-ground capacitance, and the loop bench on that copy gives at least 78.5 deg (OTA1 in phase 2 at slow_cold), against at least 88.5 deg with only the plate switches changed. The largest plate (1.4 pF) settles through it with a 50 ns time constant.

## Trim and offset

**Offsets read inside the ringing of the slowest poles.** The first trim bench averaged the output over a few periods while the filter still rang from power-up or from the search, so neither offset was a settled value. Each window is now fitted with a constant and the decaying modes at the prototype's poles, and the constant is reported with its standard error. A fit whose residual or standard error exceeds the window's tolerance fails the run.

**Output read on the ADC clock's edge.** The benches read out at the falling mid-supply crossing of the ADC clock. That clock has 2 ns edges, so the ADC switch's gates start to move 1 ns before the crossing, and their kick lifts out by up to 17 mV within 0.3 ns (an 18-period copy of the trim run at typical, mismatch sample 6, schematic). Interpolation between time points then placed each reading somewhere on that slope, so every sample carried 0.3 to 3 mV of error that changed from period to period and with the time step. This made the trimmed offset look like 4.0 mV at typical with mismatch off, and at fast_hot the fitted windows were refused with standard errors of 0.6 to 1.2 mV. The output is now read 2 ns before the crossing, where it is flat. On the same waveforms of commit 3b1cd96 the settled offset with mismatch off is then 0.20 mV (typical), 0.31 mV (slow_cold) and -0.22 mV (fast_hot), the standard errors fall to 0.15 mV or less, and the two windows after done agree within 0.081 mV over the 30 runs with mismatch in CI. The earlier reading that charge on VG3 set an offset of 4 to 14 mV came from this error together with the first clock generator. With mismatch off, no corner is now above 1.5 mV, so OTA3's reset switch and Cf3 were left as they are.

**The open-loop search railed every OTA under trim.** In every decision the OTA under trim ran open loop with its virtual ground shorted and reached a rail unless its residual was under about one LSB. The plates on its output carried the rail into the next period, the last decisions were biased by that memory, and the rail is where the simulator's Newton iterations ran away (design review, R20). The search is now a resistive closed loop. While OTA k is trimmed, its reset switch is open in both phases, and s_k closes a path of eleven tgate_small units from y_k to a node fb that a twelfth unit shorts to vcm, so y_k settles at vcm + 12 vos. g_k reaches fb through one more unit that carries no current. The units are identical to the short switch, because a switch scaled in W or L does not hold the ratio over the corners (R29). The three OTAs share the nine inner units of the path, and the node one unit from each output (tap, at vcm + 11 vos) is the comparator's input, so the path doubles as the multiplexer. Sharing the path and dropping the old multiplexer and sel lines cost 42 MOS devices instead of 132 for three separate paths. The trim loop sits in netlist/spodix_trim_loop.spice. The clock generator holds the plate, out and input switches open and the direct input plates on vcm through every decision, so nothing in the ladder switches while the loop settles.

**Loop gain of the trim loop.** trim_gain, a DC bench of the trim loop alone with one output held 12 mV from vcm (`signoff sim signoff/spodix.toml trim_gain --corner typical,slow_cold,fast_hot`, commit e81d067, extracted tgate_small), gives G from 11.977 to 12.012 at typical, 11.561 to 12.293 at slow_cold and 11.94 to 12.06 at fast_hot over the three OTAs and both signs, and a tap gain of 10.64 to 11.25. Over 200 mismatch samples at slow_cold (`make trim-gain` on commit 11685f1) G spread from 7.62 to 17.51 with a sigma of 1.59, and two of the 1200 paths fell below the plan's bound of 8 (7.62 in sample 97 and 7.91 in sample 113), with the tap gain from 7.05 to 16.17. The short switch alone sets most of that spread, because the eleven units of R_f average their mismatch. With the tap gain at 7.05 the comparator's 0.36 mV sigma still counts as 0.05 mV at the OTA input, so the bound was left as it is, and the miss stands in signoff/pending. A short of four units in a square would halve its spread for twelve more MOS devices.

**A new switch leaked 7 pA into each virtual ground.** With the short switch from vcm to each virtual ground and the path's last unit on g_k, the unit's open PMOS gate edge pushed about 7 pA into g_k at fast_hot, where the short switch's dummies already put 15 pA. That charge reaches the output through 1/Cf and the search cannot see it, since the loop holds g_k. The short now sits on fb, so each virtual ground loses the short's dummies and keeps only the open unit's switch side. trim_gain prints the current between the open loop and each virtual ground while the filter runs: -0.21 pA at typical, -0.03 pA at slow_cold and -6.98 pA at fast_hot (the same run), against about 15 pA from the short switch before.

**Wrong decisions from the comparator's kickback on the tap.** The first closed-loop run used the old comparator on the tap, and it decided low with the tap 21 mV above vcm, so the codes ran to 0 (a 20-period copy of the trim run at typical, mismatch sample 1). The tap is driven through about 30 kOhm, and the old latch kicked its input by 60 to 113 mV. The comparator now has a preamplifier ahead of the latch (see Comparator).

**Search swing.** The trim bench prints search_swing_mv, the largest distance of y1, y2 or y3 from vcm where the output is read, from reset release to done. Read at every time point, the figure was 279 mV in every run, but that was the ADC's discharged capacitor meeting y3 through the out switch at the pa edges of the settling and flush periods, a dip of about 50 ns. The loop's own levels, read where the output is read, were 61 to 84 mV at slow_cold (samples 1 and 2, `signoff sim` of commit d874e88) and 82 to 111 mV at fast_hot (samples 1 to 8, commit d694945), both with the first-round clock generator.

## Crossings

`make crossings` runs the shortest bench of each block once at four corners outside the signed-off three: ff at 85 C and 1.08 V (ff_hot_low), ss at -40 C and 1.32 V (ss_cold_high), and the passives against the transistors, ff at 85 C and 1.32 V with wcs capacitors and resistors (ff_slow_passives) and ss at -40 C and 1.08 V with bcs ones (ss_fast_passives). clkgen, loop and tone_1k run without mismatch and trim with mismatch samples 1 and 2, and the filter's rows judge what they print. On commit d291137 (extracted OTA, the other cells from their schematics) every row was met:

| Row | Limit | ff_hot_low | ss_cold_high | ff_slow_passives | ss_fast_passives |
|---|---|---|---|---|---|
| Gain at 1 kHz | -3.5 to -2.5 dB | -3.19 dB | -3.03 dB | -3.27 dB | -3.01 dB |
| Trimmed offset, 2 samples | -3 to 3 mV | within 0.13 to 1.37 mV over the 8 runs | | | |
| Trim time | 100 periods or less | 24.25 | 24.25 | 24.25 | 24.25 |
| Phase margin | 55 deg or more | 91.7 deg or more | 92.1 deg or more | 93.1 deg or more | 75.7 deg or more |
| Supply current | 70 uA or less | 33.4 uA | 47.1 uA | 34.3 uA | 31.6 uA |
| Clock gap | 5 to 20 ns | 9.27 to 16.51 ns | 5.10 to 10.25 ns | 7.10 to 12.07 ns | 7.41 to 15.64 ns |
| Clock advance | 1 ns or more | 3.44 ns | 2.10 ns | 2.60 ns | 2.93 ns |

The clock gap after phase 1 at ss_cold_high, 5.10 ns, is the closest figure to its limit. The lowest phase margin is OTA1 in phase 2 at ss_fast_passives, where the quarter-size reset switch is slowest. The first `make crossings` on commit 7c4d10e ran at xtrtol = 7, and one trim run stopped (see Simulation). In that run the untrimmed window of both ss_cold_high trim runs also moved in steps of 0.5 to 0.9 mV between periods, so its fit was refused. The run of commit d291137 at xtrtol = 3 fitted all eight untrimmed windows (-4.92 to 3.73 mV).

These crossings ran before the delay inverters of the clock generator were repaired, with the tone benches still running the search and the trim bench at 60 periods; `make crossings` has not been run again since.

## Simulation

**Transients stopped with 'timestep too small'.** The first filter stopped at random clock periods with 'Timestep too small ... trouble with node vcm' or 'cause unrecorded', mostly at the end of a non-overlap gap of the first clock generator, after long steps. Breakpoint sources every 10 ns from 40 to 150 ns after each clk edge and reltol = 1e-4 made the stops rarer (7 of 37 runs in the signoff run of commit f166521). The present clock generator has no slow ramp, and the tone benches run through at reltol = 1e-3 without the breakpoint sources. The trim bench still stops. In `signoff sim` of commit 3b1cd96 at reltol = 1e-3, 5 of 10 runs at typical, 3 of 10 at fast_hot and 6 of the 7 slow_cold runs that ended stopped, each while an OTA under trim ramped into its supply rail early in phase 1 or at the comparator's strobe. The stop is deterministic for one run, and a copy of one such run stopped at the same point with itl4 = 100, rshunt = 1e12, chgtol = 1e-16, gmin = 1e-10, abstol = 1e-10 or xmu = 0.4. A 0.5 us step limit (6 of 10 runs at slow_cold), reltol = 1e-4 (3 stops among 7 slow_cold runs when the trial was ended) and vntol = 1e-5 (5 stops among 13 runs over three corners) did not cure it either. The cause was found on a reduced deck (OTA1 with its bias, capacitors and one switch, without the comparator, the clock generator or the logic), which stops the same way, by trapping the first invalid floating-point operation under a debugger. In the long step that carries the OTA output into its rail, the Newton iterates run away (y1 at 2.4 V after the second iteration, the trim DAC's nodes near -4e8 V later), the PSP model then takes the square root of a negative number and returns NaN, and ngspice starts every shorter retry from that last iterate, so no step size converges. The node named in the message is only the first one not held by a source. The trim bench then capped its step at 100 ns. With the cap, all 30 trim runs of the .ci/run of commit d962ca7 ran to their end, at about 1.25 times the CPU time a period of the uncapped runs. A 0.25 us cap still stopped in one of the reduced cases. The tone benches keep the 1 us limit. Their trim passes the same hazard, but every tone run so far has run through.

**Time reversal in the Icarus shim.** With 1 ps ticks in the d_cosim wrapper, ngspice's step rejection at a clock edge backed the Icarus time up by about 1 ns, which the shim reports as an error and which voids the run. The wrapper now uses 10 ns ticks, so the logic's outputs move on a 10 ns grid. They arrive a few to 20 ns after the clk edge, so run, ramp and sel are launched on the falling edge and retimed in the clock generator (see Switches and clocks).

**Trapezoidal integration and looser tolerances.** In runs of tone_1k at typical made while the clock generator was repaired (output read on the ADC clock's crossing), trapezoidal integration gave -2.92 dB with a fit residual of 1.05 mV against -3.05 dB with Gear, because its undamped ringing after each switch edge is sampled into the output. reltol = 2e-3 stopped at 17.0 periods, and reltol = 1e-4 moved the gain by 0.014 dB. Every bench therefore runs Gear at reltol = 1e-3.

**CPU time a clock period.** The first filter took 6.2 s a period at reltol = 1e-3 and 10.8 s at 1e-4 (tone_1k at typical), most of it in the clock generator's slow ramps. `make speed` runs a 20-period slice of tone_1k at typical in the current tree and then at commit 18d141a, one after the other, each on one core while other runs loaded the machine. On the clock generator of commit 1c5cc14 it gave 4.49 s a period against 8.97 s, a ratio of 0.50, where the aim was a quarter. The clock generator's 156 devices still take about half of the device evaluations, and relaxing abstol and vntol saved only 3%. The ratio stands in signoff/pending. The benches' periods, runs and CPU time in CI are:

| Bench | Clock periods a run | Runs | CPU time (s) |
|---|---|---|---|
| trim | 47 | 30 (10 mismatch samples at each corner; 3 stopped early) | 11,817 |
| tone_1k | 60 | 3 | 1086 |
| tone_4k | 60 | 3 | 1090 |
| self_loop_phase fault (tone_1k at typical) | 60 | 1 | 326 |
| loop | AC | 3 | 317 |
| clkgen | 2.8 | 3 | 56 |

Each figure is the time from a run's start to its log's end in the .ci/run of commit 8f38fce, single-threaded while CI kept all 8 cores busy, so it is close to that run's CPU time. The trim runs average 394 s, of which the 24 periods of the search take most, at about 1000 time points a period under the step limiter against about 320 outside it. The table of the .ci/run of commit d962ca7 (60-period trim runs, 128-period tone runs with the search) gave 9271 s for trim and 1687 and 1620 s for the tone benches.

**Where the CPU time of a period goes.** An 8-period copy of the speed slice (commit f5950f0, typical, schematic, run by hand with `rusage all`) took 37.0 s, 91% of it in device loading. Each of the about 490 MOS devices is evaluated at every Newton iteration, at about 4 us an evaluation, so the cost follows the device count times the iterations. The copy had 3150 accepted and 1155 rejected time points and 16,566 iterations. Of the 430 points in a period, about 110 fall within 25 ns of each clk edge and about 90 in the OTAs' settling from 25 to 500 ns after it. Raising itl4 to 30 changed no figure, so no point failed Newton, and the rejections come from the truncation error. The same copy with parts replaced, for diagnosis only, gave:

| Copy of the 8-period slice | Analysis time (s) | Iterations |
|---|---|---|
| as in commit f5950f0 | 37.0 | 16,566 |
| clock generator replaced by ideal pulse phases | 17.5 | 11,754 |
| logic output kit inverters removed, bridges on the lines | 32.2 | 17,206 |

A clock generator that cost nothing would therefore bring the ratio only to about 0.24, and the filter's own switching sets most of the time points (with ideal phases, the 10 ns after each ADC clock edge still held 60 points).

**Clock generator with one delayed clock.** The generator of commit 5fb847c forms pa from clk and a delayed clock, p1 from a clock delayed by the advance and the same delayed clock, and p2 from neither. Each clk edge then starts at most three edge cascades, and no delay line settles after the phases have moved, where the previous generator had four cascades an edge. The control latches hold with a weak keeper and each reset gate is one OAI gate, which brings the generator from 150 to 134 devices. The clkgen bench (`signoff sim signoff/spodix.toml clkgen --corner typical,slow_cold,fast_hot`, schematic, commit 5fb847c) gives gaps of 7.07 to 15.63 ns, an advance of 2.61 to 2.91 ns, complement skews of -30 to +56 ps and a control delay of 10.8 to 12.4 ns. `make speed` on that commit gave 4.30 s a period against 10.14 s at commit 18d141a, a ratio of 0.42, with other runs loading the machine. The 8-period copy with an earlier sizing of this generator (a 14 um gap inverter) still had 16,258 iterations and 1131 rejected points, so fewer cascades saved few time points, and the gain comes mostly from the smaller device count. With this generator, `signoff sim` of commit 5fb847c at typical gives -3.11 dB at 1 kHz and 32.7 uA, and the trim bench (mismatch samples 1 and 2) runs to its end with 24.25 periods of trim and trimmed offsets of -0.51 and -0.48 mV.

**First sizing of the delayed-clock generator.** With delay inverters of 4 um and 10 um, the advance was 1.39 ns and the gap after phase 1 was 5.11 ns at fast_hot, too close to their limits. A PMOS twice as wide in the 14 um delay inverter, meant to shorten the gap after phase 2, lengthened the gap after phase 1 from 9.5 to 15.8 ns as well, because its gate and channel load both edges. An 18 um NMOS with a 7 um PMOS now sets both gaps. The p2 pair first skewed by 106 ps at slow_cold, because the 0.2/0.4 um inverter of its matched driver followed the slow falling edge of the stacked NAND. A 0.3/0.6 um inverter in every matched driver and a 1 um NAND stack brought the worst skew to 56 ps.

**Tone benches stopped in the trim.** With the quarter-size switches of tgate_small, tone_1k at slow_cold stopped at 175 us, 6.6 periods in, during the trim search, with the same 'timestep too small' as the trim bench had (`signoff sim` of commit abc6ab5, reltol = 1e-3, xtrtol = 3, 1 us step limit). The tone benches and the speed slice then capped the step at 100 ns, as the trim bench did. A copy of the same run with the cap and xtrtol = 7 ran through. On 20-period copies of the speed slice at typical of that commit, run side by side, the cap cost 29% at xtrtol = 7 (101 s against 78 s), and the capped slice at xtrtol = 3 took 123 s, or 6.15 s a period. `make speed` on the tree with the cap and xtrtol = 7 gave 5.36 s a period against 10.28 s at commit 18d141a, a ratio of 0.52, with other runs loading the machine. The speed slice holds the start of the trim search only, which is where the cap costs most. The 0.42 of commit 5fb847c was measured without the cap.

**xtrtol = 7 stopped a trim run.** ngspice sets the truncation tolerance of a circuit with XSPICE devices to xtrtol, 3 here, against its default of 7 for analog circuits. With xtrtol = 7, tone_1k at typical gave -3.0514 dB against -3.0549 dB with 3, and -3.2976 dB at fast_hot against -3.3017 dB, and a 20-period speed slice took 101 s against 123 s (both capped) and 78 s uncapped (copies of commit abc6ab5, schematic cells with the extracted OTA). But the first `make crossings` (commit 7c4d10e, xtrtol = 7) stopped the trim run at ff_slow_passives, mismatch sample 2, at 688.013 us, on a falling clk edge, with a step of 1.25e-19 s. A copy of that deck stops there every time with xtrtol = 7 and runs through with 5 and with 3. Every configuration therefore stays at xtrtol = 3.

**CI time.** .ci/run on a clean clone of commit d962ca7 with an empty HOME passed (SIGNOFF OPEN, exit 0) in 38.6 minutes on the 8 cores and 13,381 s of CPU time (user and system, from /usr/bin/time). The .ci/run of commit c7a27ef, with the drawn cells, the quarter-size gates and the 100 ns cap on every transient bench, failed after 43.5 minutes and 19,288 s of CPU time, before the planted fault's tone run and the OTA core's configuration. Both runs are over the 30-minute aim and the 10,000 s that would let CI finish within 120 minutes on 2 cores, and both stand in signoff/pending. The .ci/run of commit 8f38fce, with the repaired delay inverters, the step limiter, the tone benches held in reset and the 47-period trim bench, passed (SIGNOFF OPEN for the filter, SIGNOFF PASS for the OTA core, exit 0) in 38.9 minutes and 14,601 s of CPU time, still over both, and listed.

**Trim runs stopped on clk edges.** In the .ci/run of commit c7a27ef, trim at fast_hot stopped in mismatch samples 4 and 8, at 873.247 us (a falling clk edge in the search) and at 13.394 us (just after the first rising edge), each with a step of 1.25e-19 s, under the 100 ns cap. Copies of both decks cut to 35 periods stopped again with maxord = 2, and ran through with a 50 ns cap, with xtrtol = 2 and with reltol = 5e-4. The trim bench then capped its step at 50 ns, the smallest change that kept to the cure of the earlier stops (replaced since by the step limiter, below). The same run refused the planted fault self_loop_phase, because its patch still named the full tgate on the self-loop switch. The patch now names tgate_small.

**Delay nodes of the clock generator kicked past the rails.** The trim runs kept stopping on clk edges after the step cap. With the step limiter described below, which leaves the step free outside the search, 4 of the 25 trim runs that ended stopped (`signoff sim` of the trim bench at the three corners with 10 mismatch samples, working tree after commit ed25470 with the delayed-clock generator of commit 5fb847c), each 5 to 15 ns after a clk edge in the search, and two of the instants recur whatever the step control: 476.322 us at fast_hot (sample 6, with this limiter and with a limiter over only the first quarter of phase 1) and 873.247 us (fast_hot sample 5 here, and sample 4 under the 100 ns cap in the .ci/run of commit c7a27ef). A copy of the slow_cold sample 1 run that saved every node (it stopped at 330.79 us, as the run did) showed why: the two delay inverters' outputs swung from -0.92 to +1.96 V (ca_s) and from -0.94 to +2.01 V (cd_s) on a 1.08 V supply. Each delay came from a long-channel inverter whose gate switched, so the charge of its whole channel (some 20 fF against a few fF on the node) kicked the output almost a full supply past each rail and forward-biased its drain junctions at every edge, where the solver then failed at every step. Each delay inverter now puts its long device next to the output with a static gate (NMOS to vdd, PMOS to vss), so that its channel is a distributed RC that sets the delay, and switches it with a minimum-length device at the rail (138 devices). With the NMOS at 0.3/12.5 um and the PMOS at 0.6/3.5 um in the gap inverter, the clkgen bench (`signoff sim signoff/spodix.toml clkgen` at the three corners, schematic, working tree) gives gaps of 7.77 to 16.78 ns, an advance of 2.80 to 3.48 ns, complement skews of -55 to +63 ps and a control delay of 12.5 to 12.9 ns, and a copy of its slow_cold run that saved every node keeps ca_s within -0.34 to 1.27 V and cd_s within -0.14 to 1.52 V.

**Step limiter in place of the step cap.** The 50 ns cap made every trim period cost about 800 time points, of which the clock edges need about 320 (49,093 points and 600 s for the 60 periods of the trim run at typical with mismatch off, `signoff sim` of commit ed25470). Without the cap, 2 of 10 trim runs at fast_hot stopped in the search, with `.option cshunt=1e-16` 4 of 10 did, and itl4 = 4 or 6 stopped the same run at the same instant (working tree after commit ed25470). A copy of one stopped run that saved every node (fast_hot sample 2, 757 us) showed OTA2's output ramping into its rail in phase 1 while the steps doubled to 0.86 us. The harness now holds a step limiter instead: a 3 MHz sine current into a lone 1 pF capacitor, switched by a behavioural source that is high in the first 1.25 periods and, during the search, from each rising clk edge to 0.04 periods after the next falling one. While it is on, its truncation error holds the step at 51 ns at most (a deck of the limiter alone); off, the step is free up to 1 us. A limiter over only the first quarter of phase 1 let a slow_cold run stop 8.6 us after a rising edge, hence the whole of phase 1. On a copy of the typical run with mismatch off, the limiter over the search gave a trimmed offset of -0.889 mV against -0.895 mV under the cap, and took 465 s against 600 s. The search still costs about 1000 points a period, against about 320 outside it.

**Tone benches hold the trim in reset.** The tone benches ran the start-up search before the tone was read, which exposed all seven tone runs of CI to the same stops and cost 24 of their periods each. They now hold rst_n low, so the filter runs with every code at mid-scale from the start, and the trim bench alone runs the search and the filter after it. The nominal runs find codes at or near mid-scale (32, 32, 32 at typical), and the gain does not depend on the code: tone_1k at typical gives -3.0969 dB and 32.709 uA held in reset against -3.1098 dB and 32.709 uA after the trim (`signoff sim` of the working tree after commit ed25470, schematic clock generator and comparator, extracted OTA and gates, both with the step limiter; the second read by the plain sine fit 2 ms after done). tone_4k at typical gives -37.056 dB held in reset.

**Tone fit at the prototype's poles.** A plain sine fit has to wait some 76 periods for the filter's ring to decay. The tone benches now fit the tone together with the free response at the prototype's poles, from 20 periods after the start to the end of a 60-period run. The complex pair rings near 870 Hz, close to the 1 kHz tone, so an earlier start cannot tell the two apart. On the 128-period record of tone_1k at typical after the trim (the run above), windows of 38 samples starting 20 to 60 periods after done read -3.0902 to -3.1221 dB, against -3.1098 dB from the plain fit 2 ms after done; windows of 25 samples spread over -3.077 to -3.193 dB. Unit tests cover the fit on a synthetic tone under a ring at known poles, at twice the amplitude and with another phase, and refuse a short record, a garbled pole and unequal lists.

**Shorter trim windows.** The trim bench releases rst_n after 9.25 periods instead of 17.25 and ends 47 periods in, with the untrimmed window over the 8 periods before release and the trimmed windows over periods 2 to 11 and 4 to 11 after done. Refitted on the records of the 60-period runs (typical with mismatch off, and fast_hot samples 1, 3 and 5 without a cap), the trimmed offset moved by 0.02 mV at most against the 15-period window, the later window agreed with it within 0.02 mV, and the untrimmed offset moved by up to 0.17 mV, within its looser 0.5 mV tolerance.

**Stops left after the delay-node repair.** In the .ci/run of commit 8f38fce on a clean clone, 3 of the 30 trim runs still stopped: fast_hot sample 8 at 0.272 us, in the power-up with the limiter on, and fast_hot sample 2 at 701.256 us and slow_cold sample 5 at 542.489 us, 13 and 18 ns after rising clk edges in the search. A copy of the slow_cold run that saved every node stopped at the same instant. There the gap delay node cd_s was rising through the threshold of its restoring inverter, before pa and p1 turn on, and no node of the clock generator stood more than 0.42 V past a rail; the plates f22 and f32 held about 1.0 V from OTA2's railed output of the phase before. The cause is not yet found, and the trimmed offset and trim time stand open in signoff/pending. The same run gives the untrimmed offset as -2.39 to 3.66 mV over the 27 runs that ended, against -6.19 to 2.07 mV with the earlier clock generator (the .ci/run of commit c7a27ef), and the trimmed offset as -2.00 to -0.12 mV. The two trimmed windows, now 10 and 8 periods long, agree within 0.1 mV in 25 of the 27 runs and within 0.193 mV in all, where the 15- and 7-period windows of the earlier bench agreed within 0.081 mV. The generator of commit 8a91a81 keeps every node within 0.23 V of the rails and its delay nodes within 0.1 V in the clkgen bench (see Switches and clocks).

**The power-up stop was the comparator's latch leaving its operating point.** The fast_hot sample 8 run of that CI stops again at 0.272 us when its deck is copied with the step limiter and run by itself (a copy of `signoff sim` of commit 85cae74's trim bench at fast_hot, stopped at 1 us). Its record shows the comparator's StrongARM outputs and set-reset latch still between the rails at the operating point and resolving slowly through the first 0.3 us, while every other node had settled, and the stop falls inside that regeneration. The strobe is held high while the filter runs, so the latch is meant to keep one static decision, but the operating point had found its balanced state. The new comparator's latch is parked by a small PMOS from outp to vss while en is low, so that the operating point has one solution, with q low. With it, fast_hot samples 1 to 8 and slow_cold samples 1 to 5 of the trim bench, which include the three runs that stopped, ran to their end (`signoff sim signoff/spodix.toml trim`, fast_hot samples 1 to 8 on commit d694945 with the first-round clock generator, and fast_hot samples 1 to 6 and slow_cold samples 1 to 5 on commit 01d082b with the second-round one). The run was not repeated without the park device, so what each change contributed is not separated.

**A control latch flipped at a rising clk edge.** In fast_hot sample 6 of the first integration run (the first-round clock generator), the run latch changed state 0.1 ns after the rising clk edge at 6.5 periods, while rst_n was low and the logic held run high. p1 then stopped and the untrimmed offset's window was refused. The latch node carried the gates of the two 2 um p2 gating devices, whose drains switch at that edge, against a 0.15/1 um keeper. In the second-round generator the latch node carries only its inverter and keeper, and with it the same six runs (fast_hot samples 1 to 6) fitted every window.

**xtrtol = 7 with the closed-loop search.** With no OTA near a rail, the trim bench at slow_cold (samples 1 and 2 of commit d874e88, run side by side) took 208 and 216 s of analysis time at xtrtol = 7 against 262 and 285 s at xtrtol = 3, found the same codes, and read trimmed offsets 0.03 to 0.04 mV apart (-1.539 and -1.310 mV against -1.507 and -1.272 mV). Every configuration now runs at xtrtol = 7; the runs that stopped at 7 before did so with an OTA railed in the search.

**The operating point failed with the flush latch.** In the .ci/run of commit d7a87b8 on a clean clone, the trim run at slow_cold, mismatch sample 2, stopped at its initial time point: gmin and source stepping failed, and so did ngspice's transient fallback. The clock generator's phase-1 flush latch holds at the operating point, where clk is low, and both of its states solve the DC equations. The harness now gives it a .nodeset in the running state, which the first phase 1 rewrites from run in any case, and a copy of that run's deck with the .nodeset converged and ran. The loop bench at slow_cold still reaches its operating point only by the transient fallback, which signoff notes; its margins did not move.

**Kit cells in the trim loop made the loop bench schematic.** The NOR3 and inverter that drive the park and short switches were first placed inside the trim loop, so the ladder held kit standard cells from their SPICE netlists, and signoff judged phase_margin on the schematic in the .ci/run of commit d7a87b8. They now sit in the top, and the loop bench drives idle and trimming from its held levels, so its ladder holds extracted cells only.

**Stops left with the closed-loop search.** The .ci/run of commit d455e50 on a clean clone stopped one of its 30 trim runs, typical sample 6, at 476.329 us, 13.25 ns after the falling clk edge of period 18, while OTA1 was under trim ('timestep too small', cause unrecorded). A copy of that run's deck stops at the same instant every time. A copy that saved every node from 470 us shows the gap delay's restoring inverter pulling delayed from 1.10 to 0.70 V, and phase2_pass starting to rise, while the steps doubled from 11 to 528 ps; the next step failed and the retries shrank to 1.25e-18 s. No node stood past a rail. This matches the mechanism found under the debugger for the open-loop stops (above): the kit's PSP model has no Newton limiting, and ngspice's interface to compiled models starts every retry from the last, diverged iterate, so once an iterate runs away no shorter step converges. Copies of the deck, five run side by side on the 8 cores (working tree after commit d455e50), each changing one thing:

| Change | Result | Analysis time |
|---|---|---|
| none (xtrtol 7) | stops at 476.329 us | 136 s to the stop |
| chgtol = 1e-15 | runs to the end | 426 s |
| 20 fF on advanced and delayed | runs to the end | 277 s |
| the same and 20 fF on the three gating nodes they drive | runs to the end | 261 s |
| 20 fF on advanced and delayed, xtrtol 3 (which alone stops at 648.32 us, a rising edge) | runs to the end | 358 s |

Earlier single runs of the same deck gave xtrtol 5 to the end in 276 s, reltol 5e-4 at xtrtol 7 in 375 s and at xtrtol 3 in 434 s. The two 20 fF loads looked the cheapest, so the trim bench was run with them over its 10 samples at typical (`signoff sim signoff/spodix.toml trim --corner typical`, working tree with the loads): sample 1 stopped at 846.798 us, 14 ns after the falling edge of period 32, in the same place in the clock generator, and the 10 runs took 2,543 s of user time. A single run that passes a known stop therefore shows little, because any change reshuffles every run's steps. The loads were taken out again. The trim bench then set xtrtol = 5 in its .control block (a later .option line does not override the configuration's), which ran the known stop through, but the .ci/run of that commit (e4bad3f, on a clean clone) stopped slow_cold sample 2 and typical sample 7 among the first 20 trim runs, and was ended there. The bench is back at the configuration's xtrtol = 7, where the .ci/run of commit d455e50 stopped 1 of 30 runs and that of commit d7a87b8 none of the 29 that started. These are three attempts (edge loads, a tighter truncation tolerance, and the earlier step limiter and caps described above) that each moved the stops without ending them, so offset_trimmed, trim_cycles and search_swing stand in signoff/pending with the stopped run, and every run that ends meets them. What is left to try is a circuit of the clock generator with no slow node feeding a restoring inverter, or a simulator whose compiled-model interface restarts a failed step from the last accepted solution.

**Trim DAC bench at reltol 1e-5.** The trim DAC bench solved its twelve operating points at reltol 1e-6. At 1e-5 one run (slow_cold, mismatch sample 1, a copy of its deck) printed the same eleven readings to all six digits and took 4.7 s of user time instead of 6.5 s; ngspice's start takes 0.5 s of either. 1e-5 leaves some 6 uV of an operating point's spread, a hundredth of an LSB.

**The untrimmed window is fitted apart.** In the .ci/run of commit d455e50 the untrimmed window of fast_hot sample 10 was refused (a level uncertain by 0.632 mV against its 0.5 mV tolerance), and the refusal voided the run's trimmed figures too. The trim bench now fits that window on its own; a refused fit prints 'offset_before_mv not measured' with its reason, which leaves the stretch row unmeasured at that corner, and the trimmed figures of the run stand. The same record then gives a trimmed offset of -0.1305 mV.

**Shorter trimmed windows were not taken.** Refitted on the 29 records of that .ci/run, trimmed windows of 8 periods (from done + 1, + 2 or + 3) moved the trimmed offset by up to 0.23 mV against the 10-period window (typical sample 10: -1.291 mV from done + 1 against -1.061 mV) and their standard errors reached 0.10 mV, against 0.06 mV at most, for a saving of one or two of the 46 periods. Windows of 6 periods are refused by the fit, which needs 8 samples for three modes. The windows stay as they are.

**Operating point of the loop bench.** The loop bench's twelve copies of the ladder reach their operating point at slow_cold only by ngspice's transient fallback, after gmin and source stepping fail; that run took 286 s of user time in a copy of its deck. A .nodeset of every copy's y1 to y3, vcm and in at vdd/2 made it slower (400 s) and was dropped. A run with `.option optran` to go to the transient fallback at once was stopped before it ended, so its saving is not known.

**CI time of commit 7d63663.** .ci/run on a clean clone with an empty HOME passed (SIGNOFF OPEN for the filter, with typical sample 6 of the trim bench stopped as listed; SIGNOFF PASS for the OTA core; exit 0) in 32.2 minutes on the 8 cores and 13,028 s of CPU time (12,967 s user and 60 s system, from /usr/bin/time). This is the first run that reached the OTA core's configuration and the planted fault since the closed-loop search, so it counts every bench. It is over the 10,000 s budget and the 30-minute aim, and stands in signoff/pending. The table of each bench's CPU time was not redone for this run.
