Spodix trim loop gain and leakage

* Each copy closes one OTA's trim loop, with that OTA's output held 12 mV above
* or below vcm and the other outputs and virtual grounds at vcm, as OTAs in reset
* hold them. The loop gain is G = (y - vcm) / (g - vcm), and the comparator sees
* the tap gain (tap - vcm) / (g - vcm).

.include ../netlist/spodix_trim_loop.spice

vvdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vup up 0 {vdd/2 + 12m}
vdown down 0 {vdd/2 - 12m}

* OTA1, OTA2 and OTA3 trimmed, output above vcm
xu1 vdd 0 vcm up vcm vcm gu1 vcm vcm vdd 0 0 vdd 0 vdd 0 vdd tapu1 spodix_trim_loop
xu2 vdd 0 vcm vcm up vcm vcm gu2 vcm 0 vdd vdd 0 0 vdd 0 vdd tapu2 spodix_trim_loop
xu3 vdd 0 vcm vcm vcm up vcm vcm gu3 0 vdd 0 vdd vdd 0 0 vdd tapu3 spodix_trim_loop

* The same, output below vcm
xd1 vdd 0 vcm down vcm vcm gd1 vcm vcm vdd 0 0 vdd 0 vdd 0 vdd tapd1 spodix_trim_loop
xd2 vdd 0 vcm vcm down vcm vcm gd2 vcm 0 vdd vdd 0 0 vdd 0 vdd tapd2 spodix_trim_loop
xd3 vdd 0 vcm vcm vcm down vcm vcm gd3 0 vdd 0 vdd vdd 0 0 vdd tapd3 spodix_trim_loop

* Filter running: no OTA trimmed, virtual grounds held at vcm through ammeters
vleak1 vcm gl1 0
vleak2 vcm gl2 0
vleak3 vcm gl3 0
xl vdd 0 vcm vcm vcm vcm gl1 gl2 gl3 0 vdd 0 vdd 0 vdd vdd 0 tapl spodix_trim_loop

.op

.control
run
let gains = vector(6)
let gains[0] = 12m / (v(gu1) - v(vcm))
let gains[1] = 12m / (v(gu2) - v(vcm))
let gains[2] = 12m / (v(gu3) - v(vcm))
let gains[3] = -12m / (v(gd1) - v(vcm))
let gains[4] = -12m / (v(gd2) - v(vcm))
let gains[5] = -12m / (v(gd3) - v(vcm))
let taps = vector(6)
let taps[0] = (v(tapu1) - v(vcm)) / (v(gu1) - v(vcm))
let taps[1] = (v(tapu2) - v(vcm)) / (v(gu2) - v(vcm))
let taps[2] = (v(tapu3) - v(vcm)) / (v(gu3) - v(vcm))
let taps[3] = (v(tapd1) - v(vcm)) / (v(gd1) - v(vcm))
let taps[4] = (v(tapd2) - v(vcm)) / (v(gd2) - v(vcm))
let taps[5] = (v(tapd3) - v(vcm)) / (v(gd3) - v(vcm))
let index = 0
while index < 6
  let trim_gain = gains[index]
  let tap_gain = taps[index]
  print trim_gain
  print tap_gain
  let index = index + 1
end

* Current that the trim loop drives into each virtual ground while the filter runs
let loop_leak_pa = 1e12 * i(vleak1)
print loop_leak_pa
let loop_leak_pa = 1e12 * i(vleak2)
print loop_leak_pa
let loop_leak_pa = 1e12 * i(vleak3)
print loop_leak_pa
quit
.endc
.end
