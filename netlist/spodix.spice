* Spodix filter top

.include spodix_ladder.spice

.subckt spodix vdd vss vcm ibias clk in out run ramp1 ramp2 ramp3
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 cmp

* Bias and clocks
xbias vdd vss ibias vb1 vb2 vb3 bias
xclkgen vdd vss clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen

* Ladder, OTA inputs tied to the virtual grounds
xladder vdd vss vcm in y1 y2 y3 g1 g2 g3 g1 g2 g3 vb1 vb2 vb3
+ pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b s1 s1b s2 s2b s3 s3b
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 idle trimming tap spodix_ladder

* Output switch
* out follows OTA3 only in phase 1 and is left open in phase 2. An ADC that
* connects its discharged capacitor at the rising edge of clk would otherwise
* pull y3 while the reset switch of OTA3 is still closing, and leave that charge
* on the virtual ground (about 200 mV of output offset in the trim bench).
* The switch opens on the advanced phase, with the plate switches, so an ADC
* that opens its own switch later leaves no charge on f33.
xout y3 out pa pab vdd vss tgate
xwout out vss cparasitic C=20f

* Trim loop idle while no short line is on
xidle idle s1 s2 s3 vdd vss sg13g2_nor3_1
xtrimming trimming idle vdd vss sg13g2_inv_1

* Comparator on the trim loop's tap, its preamplifier powered in the search only
xrunn runn run vdd vss sg13g2_inv_1
xcmp vdd vss tap vcm strobe cmp runn vb1 comparator
xwstrobe strobe vss cparasitic C=20f

* vcm decoupling, 2 pF
xcvcm vcm vss cap_cmim w=36.5u l=36.5u m=1
.ends spodix
