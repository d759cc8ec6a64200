* Spodix filter top

.include spodix_ladder.spice

.subckt spodix vdd vss vcm ibias clk in out run ramp1 ramp2 ramp3 sel1 sel2 sel3
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 cmp

* Bias and clocks
xbias vdd vss ibias vb1 vb2 vb3 bias
xclkgen vdd vss clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen

* Ladder, OTA inputs tied to the virtual grounds
xladder vdd vss vcm in y1 y2 y3 g1 g2 g3 g1 g2 g3 vb1 vb2 vb3
+ pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b s1 s1b s2 s2b s3 s3b
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 spodix_ladder

* Comparator input multiplexer. While the filter runs, the strobe is held high
* and cin is parked on vss, so that the latch keeps one static decision.
xsel1n sel1n sel1 vdd vss sg13g2_inv_1
xsel2n sel2n sel2 vdd vss sg13g2_inv_1
xsel3n sel3n sel3 vdd vss sg13g2_inv_1
xrunn runn run vdd vss sg13g2_inv_1
xmux1 y1 cin sel1 sel1n vdd vss tgate
xmux2 y2 cin sel2 sel2n vdd vss tgate
xmux3 y3 cin sel3 sel3n vdd vss tgate
xmuxp vss cin run runn vdd vss tgate
xwcin cin vss cparasitic C=15f

* Output switch
* out follows OTA3 only in phase 1 and is left open in phase 2. An ADC that
* connects its discharged capacitor at the rising edge of clk would otherwise
* pull y3 while the reset switch of OTA3 is still closing, and leave that charge
* on the virtual ground (about 200 mV of output offset in the trim bench).
* The switch opens on the advanced phase, with the plate switches, so an ADC
* that opens its own switch later leaves no charge on f33.
xout y3 out pa pab vdd vss tgate
xwout out vss cparasitic C=20f

* Comparator
xcmp vdd vss cin vcm strobe cmp comparator

* vcm decoupling, 2 pF
xcvcm vcm vss cap_cmim w=36.5u l=36.5u m=1
.ends spodix
