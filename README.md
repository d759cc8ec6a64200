# Spodix

Spodix is a self-trimming third-order Butterworth low-pass switched-capacitor filter for IHP SG13G2. It runs from one 1.2 V supply at a 37.79 kHz clock, places its 1 kHz corner where tan(pi fc/fs) = 1/12, and drives the sampling capacitor of a microcontroller's ADC. The filter is an observer ladder of three return-to-zero switched-capacitor differentiators (element D = z^-1 - 1), so every OTA output returns to vcm in phase 2 and carries the signal in phase 1. At start-up a successive-approximation search trims the input offset of each OTA with its own 6-bit current DAC.

```
             clk   rst_n                               done
              |      |                                   ^
              v      v                                   |
        +---------+  +------------------------------------+
        | clkgen  |<-| spodix_trim (SystemVerilog)        |
        +---------+  +------------------------------------+
          | pa p1 p2 r s strobe ^ cmp   | codes, run, ramp
          v                     |       v
in --10k-->[ OTA1 ]--->[ OTA2 ]--->[ OTA3 ]---> out ---> ADC (2 pF)
           ^  ^  |      ^  ^ |      ^  ^ |
           |  |  +------+  | +------+  | |   trim loop tap -> comparator
           vcm   switched-capacitor branches (cap_cmim, tgates)
bias <- ibias (1 uA)
```

## Operation

Phase 1 is the high half of clk. The output is valid at the end of phase 1, so the ADC samples at the falling edge of clk, and its sampling capacitor may be connected for the whole time clk is high. In phase 2 (clk low) every OTA is reset, and the out pin is disconnected from OTA3 and left open, so an ADC capacitor that is discharged in phase 2 never disturbs the reset.

The end of phase 1 is ordered. The switches that connect OTA outputs to floating plates and the out switch open first, on an advanced phase that is fully off 0.6 to 1.3 ns after the falling clk edge crosses mid-supply. The input-branch switches open 2.1 to 3.0 ns later, and phase 2 starts one non-overlap gap of 8 to 11 ns after them. The ADC must open its own sampling switch after the out switch, so you should place the ADC's sampling edge at least 2 ns after the falling clk edge (the benches use 10 ns). An earlier sampling edge leaves the ADC switch's charge on the plate that samples OTA3.

While rst_n is low the filter runs with every trim code at mid-scale. After rst_n rises and has passed two synchronising flops, run falls and the three OTAs are trimmed in turn, each with one settling period in reset and six decision periods. In a decision period the OTA under trim is held in a resistive closed loop. Its reset switch is open, its virtual ground is tied to vcm through a short switch, and eleven switch units identical to the short run from its output to its virtual ground, so its output sits at vcm plus twelve times its input offset and never near a rail. Its DAC is shifted by half an LSB while it is trimmed, which centres the search's rounding on the null. Nothing in the ladder switches during a decision, because the plate switches, the out switch and the input switches stay open and the direct input plates stay on vcm. The comparator reads the feedback path one unit from the output, at eleven twelfths of the output's distance from vcm, at the end of phase 1, and the logic keeps or clears the trial bit at the next rising edge. After the last decision run rises, the clock generator holds every OTA in reset for one more full period while both phases run, and then done is asserted, 24.25 clock periods after reset release. run and ramp change only in phase 2 and reach the switches through latches in the clock generator. The comparator is powered and strobed only during the search. If rst_n falls during the search, the codes return to mid-scale at once and the filter enters running through the same flush period. The out pin floats during the decision periods, so you should read the output only after done. The filter inverts, with a DC gain of -1 about vcm.

### Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcm | input | mid-supply reference, decoupled on chip by 2 pF |
| ibias | input | 1 uA reference current into the chip |
| clk | input | 37.79 kHz clock, phase 1 while high |
| in | input | signal, 200 mV peak about vcm through 10 kOhm |
| out | output | filter output, driven in phase 1 and valid at the falling edge of clk, open in phase 2 |
| rst_n | input | low holds the trim search in reset, high starts it |
| done | output | trim finished, filter running |

## Results

The figures below were printed by `signoff run signoff/spodix.toml` in the .ci/run of commit d455e50 on a clean clone with an empty HOME (SIGNOFF FAIL, 27.5 minutes on 8 cores, 11,078 s of user CPU time). The OTA, tgate, tgate_small and bias cells are simulated from their extracted layouts, and the clock generator, the comparator and the kit cells from their schematics, with the trim logic in d_cosim; signoff calls a row "on the schematic" when any cell of its bench is a schematic, so only the phase margin counts as extracted. The tone benches hold rst_n low, so the filter runs with every trim code at mid-scale; the trim bench runs the closed-loop search and reads the offsets before and after it. One of the 30 trim runs (typical, mismatch sample 6) stopped in ngspice with 'timestep too small', so offset_trimmed, trim_cycles and search_swing stand in signoff/pending; the trim figures below are those of the runs that ended. In that run the untrimmed window of fast_hot sample 10 was refused and took its trimmed figures with it; the trim bench now fits that window apart, and the same record gives a trimmed offset of -0.13 mV. The later commits change only that fit, the trim DAC bench's reltol and the pending list, so the other figures stand for them. The .ci/run of commit 7d63663 on a clean clone with an empty HOME ended with SIGNOFF OPEN for the filter and SIGNOFF PASS for the OTA core (exit 0, 32.2 minutes on 8 cores, 13,028 s of CPU time); its trim run at typical, sample 6, stopped at the same instant. The model does not exist yet.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Gain at 1 kHz | -3.5 to -2.5 dB | | | | -3.28 to -3.07 dB over the three corners, met (schematic) |
| Gain at 4 kHz | -33 dB or less | | | | -37.02 dB or less over the three corners, met (schematic) |
| Trimmed offset, 10 samples a corner | -3 to 3 mV | -1.59 to -1.05 mV (9 runs) | -1.51 to -0.77 mV | -1.32 to -0.14 mV (9 runs) | pending: 1 run stopped (schematic) |
| Untrimmed offset (stretch) | none | -3.84 to 4.00 mV (9 runs) | -4.15 to 3.58 mV | -2.10 to 5.72 mV (9 runs) | printed (schematic) |
| Trim time | 100 periods or less | 24.25 | 24.25 | 24.25 | pending: 1 run stopped (schematic) |
| Search swing (own row) | 350 mV or less | 82.8 to 105.2 mV | 66.7 to 77.8 mV | 86.4 to 113.7 mV | pending: 1 run stopped (schematic) |
| Phase margin, each OTA and phase | 55 degrees or more | | | | 80.0 to 98.9 deg over the three corners, met (extracted) |
| Supply current | 70 uA or less | 32.7 uA | | | met (schematic) |

The lowest phase margin is OTA1 in phase 2 at slow_cold, where the quarter-size reset switch of tgate_small adds its pole. The drawn OTA core's configuration (`signoff run signoff/spodix_ota.toml`) ends in SIGNOFF PASS in the helper run recorded in the design notes; its core_phase_margin is 92.7 to 95.1 deg over the three corners on the extracted cells. The crossings of the supply, temperature and passive ranges in the design notes predate the present clock generator and trim loop. Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which also lists the CPU time over budget.

## Set-up

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice 45 with d_cosim and the Icarus shim, xschem, Magic, Icarus Verilog 13, tclsh with tcllib, GNU make, and the `signoff` command, which is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

```
make tone    # build, then the 1 kHz tone at the typical corner; prints gain_db
make test    # build, unit tests, then signoff run on every configuration in signoff/
```

`make` alone builds the xschem netlists, the Icarus image and the drawn layouts (build/layout/). `make picture` redraws doc/ota_layout.png from the OTA layout. `make caps` regenerates netlist/spodix_caps.spice from the ladder derivation. `make speed` runs the trim bench at typical (mismatch sample 1) in the current tree and at commit 85cae74 (or REFERENCE=commit) side by side, and prints both CPU times and their ratio. `make trim-gain` runs the trim loop's gain bench over 200 mismatch samples at slow_cold. `make clkgen-cpu` times a 10-period deck of the clock generator with its loads beside the generator of commit 85cae74 (or CLKGEN_REFERENCE=commit), both at once in three rounds, and prints the least CPU time of each and their ratio. CI runs .ci/run, which installs make, tcl, rsync and patch if they are missing and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: ota, tgate, tgate_small, clkgen, comparator, bias |
| layout/ | Magic Tcl scripts of the drawn cells (ota, tgate, tgate_small, bias), their shared procedures and the picture script |
| netlist/ | SPICE levels above the leaves: ladder, capacitor set (generated), trim loop, top, trim logic wrapper |
| rtl/ | trim sequencer and its d_cosim wrapper |
| scripts/ | ladder derivation (ladder.tcl, ladder_fit.tcl), the sampled-output measurements (measure.tcl), the comparator's threshold measurement (comparator.tcl), the clock bench's node list (clkgen_nodes.tcl) and the speed comparisons (speed.tcl, clkgen_cpu.tcl) |
| benches/ | ngspice decks, their Tcl post-processing and the trim DAC residual bench |
| signoff/ | sign-off configurations (the filter, and the drawn OTA core), the locked limits and the pending list |
| tests/ | unit tests of the measurements, the ladder derivation and the trim logic, test inputs and planted faults |
| doc/ | design notes and the design review |
