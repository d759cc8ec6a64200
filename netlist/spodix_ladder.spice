* Spodix ladder

.include spodix_caps.spice
.include spodix_trim_loop.spice

* Three return-to-zero differentiators in the observer ladder. y1 to y2 to y3 are
* differentiating branches, y2 to y1 and y3 to y2 direct ones, and every OTA has a
* differentiating self-loop. Top plates (PLUS) face the virtual grounds g1..g3.
* The OTA inverting inputs n1..n3 are ports apart from the virtual grounds
* g1..g3, so that a loop-gain bench can open each loop at a gate. The filter
* top ties n1..n3 to g1..g3.
.subckt spodix_ladder vdd vss vcm in y1 y2 y3 n1 n2 n3 g1 g2 g3 vb1 vb2 vb3
+ pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b s1 s1b s2 s2b s3 s3b
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 idle trimming tap

* Switches that sample an OTA output onto a floating plate open first, on the
* advanced phase pa. The input switches open about 3 ns later on p1, so that
* their charge kick moves the OTA outputs only after every plate has let go,
* and phase 2 starts one gap after that.

* Switches with their dummies on a floating plate or a virtual ground are a
* quarter of the tgate. Those dummies are on while the node floats, and their
* gate leakage at fast_hot (0.58 nS and 51 pA at vcm for a full tgate) would
* drain about 1% of a plate's y(n-1) each period and put some 100 pA on each
* virtual ground in phase 1.

* OTAs, non-inverting inputs on vcm
* The DAC's half-LSB input follows the OTA's own trim loop, so that the search's
* one-way rounding is centred on the null.
xota1 vdd vss vb1 vcm n1 y1 a0 a1 a2 a3 a4 a5 s1 ota
xota2 vdd vss vb2 vcm n2 y2 b0 b1 b2 b3 b4 b5 s2 ota
xota3 vdd vss vb3 vcm n3 y3 c0 c1 c2 c3 c4 c5 s3 ota

* Feedback capacitors and their reset switches
xcf1 g1 y1 cap_cmim w={cf1_w} l={cf1_l} m=1
xcf2 g2 y2 cap_cmim w={cf2_w} l={cf2_l} m=1
xcf3 g3 y3 cap_cmim w={cf3_w} l={cf3_l} m=1
xrst1 y1 g1 r1 r1b vdd vss tgate_small
xrst2 y2 g2 r2 r2b vdd vss tgate_small
xrst3 y3 g3 r3 r3b vdd vss tgate_small

* Trim loop: virtual-ground shorts and the feedback paths
xtrim vdd vss vcm y1 y2 y3 g1 g2 g3 s1 s1b s2 s2b s3 s3b idle trimming tap spodix_trim_loop

* OTA1: self-loop, y2 direct, input differentiating
xcs11 g1 f11 cap_cmim w={cs11_w} l={cs11_l} m=1
xss11 y1 f11 pa pab vdd vss tgate_small
xcd12 g1 y2 cap_cmim w={cd12_w} l={cd12_l} m=1
xcs1in g1 f1in cap_cmim w={cs1in_w} l={cs1in_l} m=1
xss1in in f1in p1 p1b vdd vss tgate

* OTA2: y1 differentiating, self-loop, y3 direct, input direct and differentiating
xcs21 g2 f21 cap_cmim w={cs21_w} l={cs21_l} m=1
xss21 y1 f21 pa pab vdd vss tgate_small
xcs22 g2 f22 cap_cmim w={cs22_w} l={cs22_l} m=1
xss22 y2 f22 pa pab vdd vss tgate_small
xcd23 g2 y3 cap_cmim w={cd23_w} l={cd23_l} m=1
xcd2in g2 d2in cap_cmim w={cd2in_w} l={cd2in_l} m=1
xsd2in in d2in p1 p1b vdd vss tgate
xsz2in vcm d2in p2 p2b vdd vss tgate
xcs2in g2 f2in cap_cmim w={cs2in_w} l={cs2in_l} m=1
xss2in in f2in p1 p1b vdd vss tgate

* OTA3: y2 differentiating, self-loop, input direct
xcs32 g3 f32 cap_cmim w={cs32_w} l={cs32_l} m=1
xss32 y2 f32 pa pab vdd vss tgate_small
xcs33 g3 f33 cap_cmim w={cs33_w} l={cs33_l} m=1
xss33 y3 f33 pa pab vdd vss tgate_small
xcd3in g3 d3in cap_cmim w={cd3in_w} l={cd3in_l} m=1
xsd3in in d3in p1 p1b vdd vss tgate
xsz3in vcm d3in p2 p2b vdd vss tgate

* Wire loads: virtual grounds, OTA outputs, floating plates
xwg1 g1 vss cparasitic C=10f
xwg2 g2 vss cparasitic C=15f
xwg3 g3 vss cparasitic C=15f
xwy1 y1 vss cparasitic C=20f
xwy2 y2 vss cparasitic C=30f
xwy3 y3 vss cparasitic C=30f
xwf11 f11 vss cparasitic C=8f
xwf1in f1in vss cparasitic C=3f
xwf21 f21 vss cparasitic C=8f
xwf22 f22 vss cparasitic C=10f
xwd2in d2in vss cparasitic C=3f
xwf2in f2in vss cparasitic C=3f
xwf32 f32 vss cparasitic C=10f
xwf33 f33 vss cparasitic C=8f
xwd3in d3in vss cparasitic C=3f
.ends spodix_ladder
