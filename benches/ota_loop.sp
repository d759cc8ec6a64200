Spodix drawn OTA loop gain with OTA3's phase-1 network

* OTA3 in phase 1 with its feedback and input branches, the ADC switch and 2 pF,
* and the ladder's wire estimates. OTA1 and OTA2 are held sources at vcm: y2
* drives the plate of cs32 and OTA2's virtual ground g2 holds cd23. The loop is
* opened at the inverting input by voltage and by current injection, and
* T = (Tv Ti - 1) / (Tv + Ti + 2).

.include ../netlist/spodix_caps.spice

* Supplies, references and held clock levels
vvdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0

.subckt ota3_p1 vdd vref hi lo g3 n3
iref vdd ibias 1u
rvcm vref vcm 1k
xbias vdd 0 ibias vb1 vb2 vb3 bias
rin vcm in 10k

* Held neighbours
vy2 y2 vcm dc 0
vg2 g2 vcm dc 0

* OTA3, trim code at mid-scale, half-LSB shift off
xota3 vdd 0 vb3 vcm n3 y3 lo lo lo lo lo hi lo ota

* Feedback capacitor, reset and trim short open
xcf3 g3 y3 cap_cmim w={cf3_w} l={cf3_l} m=1
xrst3 y3 g3 lo hi vdd 0 tgate_small
xsh3 vcm g3 lo hi vdd 0 tgate_small

* y2 differentiating branch and self-loop, plate switches closed
xcs32 g3 f32 cap_cmim w={cs32_w} l={cs32_l} m=1
xss32 y2 f32 hi lo vdd 0 tgate_small
xcs33 g3 f33 cap_cmim w={cs33_w} l={cs33_l} m=1
xss33 y3 f33 hi lo vdd 0 tgate_small

* Direct input branch, sampling side closed
xcd3in g3 d3in cap_cmim w={cd3in_w} l={cd3in_l} m=1
xsd3in in d3in hi lo vdd 0 tgate
xsz3in vcm d3in lo hi vdd 0 tgate

* OTA2's direct branch from y3
xcd23 g2 y3 cap_cmim w={cd23_w} l={cd23_l} m=1

* ADC sampling capacitor on y3
xadcs y3 adc hi lo vdd 0 tgate
xadcd 0 adc lo hi vdd 0 tgate
xcadc adc 0 cap_cmim w=36.5u l=36.5u m=1

* Ladder wire estimates around OTA3
xwg3 g3 0 cparasitic C=15f
xwy3 y3 0 cparasitic C=30f
xwf32 f32 0 cparasitic C=10f
xwf33 f33 0 cparasitic C=8f
xwd3in d3in 0 cparasitic C=3f

* DC path for the floating virtual ground, far below the loop's crossover
rdc3 g3 y3 1g
.ends ota3_p1

* Voltage injection
xv vdd vref hi lo xv yv ota3_p1
vzv yv xv dc 0 ac 1
izv 0 yv dc 0 ac 0

* Current injection
xi vdd vref hi lo xi yi ota3_p1
vzi yi xi dc 0 ac 0
izi 0 yi dc 0 ac 1

.option method=gear reltol=1e-4
.ac dec 40 10 200meg

.control
set num_threads=1
run
let pi = 3.14159265358979
let tv = -v(xv) / v(yv)
let ti = i(vzi) / (1 - i(vzi))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_mag = mag(t)
let t_phase = 180 / pi * cph(t)
meas ac ugf when t_mag=1 fall=1
meas ac phase find t_phase at=ugf
let pm = 180 + phase
echo "pm_deg = $&pm"
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
let t_low = t_mag[0]
let dc_gain_db = 20 * log10(t_low)
echo "loop_gain_10hz_db = $&dc_gain_db"
quit
.endc
.end
