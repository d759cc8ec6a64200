* Spodix trim loop

* While OTA k is trimmed, s_k closes a feedback path from y_k to a shared node fb,
* and fb is shorted to vcm. The path is eleven units identical to the short
* switch: one from y_k to tap and ten always on from tap to fb. So y_k settles at
* vcm + 12 vos, and tap, the comparator input, at vcm + 11 vos with the same
* sign. Units of another W or L would not hold the ratio over the corners.
* g_k reaches fb through one more unit that carries no DC current. The short sits
* on fb rather than on each virtual ground, and every unit turns its dummy side (b)
* away from y_k and g_k, so that no dummy leaks onto a virtual ground.
* While no OTA is trimmed (idle high, trimming low), tap and fb are parked on vcm,
* so that the chain cannot float towards a rail and leak into the virtual grounds
* through the open units.
.subckt spodix_trim_loop vdd vss vcm y1 y2 y3 g1 g2 g3 s1 s1b s2 s2b s3 s3b idle trimming tap

* Output side of each feedback path, also the comparator's input multiplexer
xty1 y1 tap s1 s1b vdd vss tgate_small
xty2 y2 tap s2 s2b vdd vss tgate_small
xty3 y3 tap s3 s3b vdd vss tgate_small

* Shared part, gates at the rails as the driven units see them when on
xtc1 tap c1 vdd vss vdd vss tgate_small
xtc2 c1 c2 vdd vss vdd vss tgate_small
xtc3 c2 c3 vdd vss vdd vss tgate_small
xtc4 c3 c4 vdd vss vdd vss tgate_small
xtc5 c4 c5 vdd vss vdd vss tgate_small
xtc6 c5 c6 vdd vss vdd vss tgate_small
xtc7 c6 c7 vdd vss vdd vss tgate_small
xtc8 c7 c8 vdd vss vdd vss tgate_small
xtc9 c8 c9 vdd vss vdd vss tgate_small
xtc10 c9 fb vdd vss vdd vss tgate_small

* Short to vcm while any OTA is trimmed
xshort vcm fb trimming idle vdd vss tgate_small

* Virtual ground of each OTA to fb
xtg1 g1 fb s1 s1b vdd vss tgate_small
xtg2 g2 fb s2 s2b vdd vss tgate_small
xtg3 g3 fb s3 s3b vdd vss tgate_small

* Park while no OTA is trimmed
xpark vcm tap idle trimming vdd vss tgate_small

* Wire loads: the tap runs to the comparator
xwtap tap vss cparasitic C=20f
xwfb fb vss cparasitic C=10f
.ends spodix_trim_loop
