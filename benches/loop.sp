Spodix OTA loop gains

* Each OTA's loop is opened at its inverting input by a 0 V source in series
* (voltage injection) and by a current source into the gate side (current
* injection), in two copies of the filter with the clocks held. The loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2).

.include ../netlist/spodix_ladder.spice

* Supplies, references and held clock levels
vvdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0

* Phase 1 held: branch switches on, resets off, ADC capacitor on y3
.subckt loop_p1 vdd vref hi lo g1 n1 g2 n2 g3 n3
iref vdd ibias 1u
rvcm vref vcm 1k
xbias vdd 0 ibias vb1 vb2 vb3 bias
rin vcm in 10k
xladder vdd 0 vcm in y1 y2 y3 n1 n2 n3 g1 g2 g3 vb1 vb2 vb3
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi hi lo tap spodix_ladder
* DC path for the floating virtual grounds, far below the loop's crossover
rdc1 g1 y1 1g
rdc2 g2 y2 1g
rdc3 g3 y3 1g
xadcs y3 adc hi lo vdd 0 tgate
xadcd 0 adc lo hi vdd 0 tgate
xcadc adc 0 cap_cmim w=36.5u l=36.5u m=1
.ends loop_p1

* Phase 2 held: resets on, branch switches off, ADC capacitor discharged
.subckt loop_p2 vdd vref hi lo g1 n1 g2 n2 g3 n3
iref vdd ibias 1u
rvcm vref vcm 1k
xbias vdd 0 ibias vb1 vb2 vb3 bias
rin vcm in 10k
xladder vdd 0 vcm in y1 y2 y3 n1 n2 n3 g1 g2 g3 vb1 vb2 vb3
+ lo hi lo hi hi lo hi lo hi lo hi lo lo hi lo hi lo hi
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi hi lo tap spodix_ladder
xadcs y3 adc lo hi vdd 0 tgate
xadcd 0 adc hi lo vdd 0 tgate
xcadc adc 0 cap_cmim w=36.5u l=36.5u m=1
.ends loop_p2

* OTA1, phase 1
xo1p1v vdd vref hi lo x_o1p1v y_o1p1v n2_o1p1v n2_o1p1v n3_o1p1v n3_o1p1v loop_p1
vz_o1p1v y_o1p1v x_o1p1v dc 0 ac 1
iz_o1p1v 0 y_o1p1v dc 0 ac 0
xo1p1i vdd vref hi lo x_o1p1i y_o1p1i n2_o1p1i n2_o1p1i n3_o1p1i n3_o1p1i loop_p1
vz_o1p1i y_o1p1i x_o1p1i dc 0 ac 0
iz_o1p1i 0 y_o1p1i dc 0 ac 1

* OTA2, phase 1
xo2p1v vdd vref hi lo n1_o2p1v n1_o2p1v x_o2p1v y_o2p1v n3_o2p1v n3_o2p1v loop_p1
vz_o2p1v y_o2p1v x_o2p1v dc 0 ac 1
iz_o2p1v 0 y_o2p1v dc 0 ac 0
xo2p1i vdd vref hi lo n1_o2p1i n1_o2p1i x_o2p1i y_o2p1i n3_o2p1i n3_o2p1i loop_p1
vz_o2p1i y_o2p1i x_o2p1i dc 0 ac 0
iz_o2p1i 0 y_o2p1i dc 0 ac 1

* OTA3, phase 1
xo3p1v vdd vref hi lo n1_o3p1v n1_o3p1v n2_o3p1v n2_o3p1v x_o3p1v y_o3p1v loop_p1
vz_o3p1v y_o3p1v x_o3p1v dc 0 ac 1
iz_o3p1v 0 y_o3p1v dc 0 ac 0
xo3p1i vdd vref hi lo n1_o3p1i n1_o3p1i n2_o3p1i n2_o3p1i x_o3p1i y_o3p1i loop_p1
vz_o3p1i y_o3p1i x_o3p1i dc 0 ac 0
iz_o3p1i 0 y_o3p1i dc 0 ac 1

* OTA1, phase 2
xo1p2v vdd vref hi lo x_o1p2v y_o1p2v n2_o1p2v n2_o1p2v n3_o1p2v n3_o1p2v loop_p2
vz_o1p2v y_o1p2v x_o1p2v dc 0 ac 1
iz_o1p2v 0 y_o1p2v dc 0 ac 0
xo1p2i vdd vref hi lo x_o1p2i y_o1p2i n2_o1p2i n2_o1p2i n3_o1p2i n3_o1p2i loop_p2
vz_o1p2i y_o1p2i x_o1p2i dc 0 ac 0
iz_o1p2i 0 y_o1p2i dc 0 ac 1

* OTA2, phase 2
xo2p2v vdd vref hi lo n1_o2p2v n1_o2p2v x_o2p2v y_o2p2v n3_o2p2v n3_o2p2v loop_p2
vz_o2p2v y_o2p2v x_o2p2v dc 0 ac 1
iz_o2p2v 0 y_o2p2v dc 0 ac 0
xo2p2i vdd vref hi lo n1_o2p2i n1_o2p2i x_o2p2i y_o2p2i n3_o2p2i n3_o2p2i loop_p2
vz_o2p2i y_o2p2i x_o2p2i dc 0 ac 0
iz_o2p2i 0 y_o2p2i dc 0 ac 1

* OTA3, phase 2
xo3p2v vdd vref hi lo n1_o3p2v n1_o3p2v n2_o3p2v n2_o3p2v x_o3p2v y_o3p2v loop_p2
vz_o3p2v y_o3p2v x_o3p2v dc 0 ac 1
iz_o3p2v 0 y_o3p2v dc 0 ac 0
xo3p2i vdd vref hi lo n1_o3p2i n1_o3p2i n2_o3p2i n2_o3p2i x_o3p2i y_o3p2i loop_p2
vz_o3p2i y_o3p2i x_o3p2i dc 0 ac 0
iz_o3p2i 0 y_o3p2i dc 0 ac 1

.option method=gear reltol=1e-4
.ac dec 20 1k 100meg

.control
run
let pi = 3.14159265358979
* OTA1, phase 1
let tv = -v(x_o1p1v) / v(y_o1p1v)
let ti = i(vz_o1p1i) / (1 - i(vz_o1p1i))
let t_o1p1 = (tv * ti - 1) / (tv + ti + 2)
let mag_o1p1 = mag(t_o1p1)
let ph_o1p1 = 180 / pi * cph(t_o1p1)
meas ac ugf_o1p1 when mag_o1p1=1 fall=1
meas ac phase_o1p1 find ph_o1p1 at=ugf_o1p1
let pm_o1p1 = 180 + phase_o1p1
echo "pm_deg = $&pm_o1p1"
echo "pm_o1p1_deg = $&pm_o1p1"
let ugf_o1p1_mhz = ugf_o1p1 / 1e6
echo "ugf_o1p1_mhz = $&ugf_o1p1_mhz"
* OTA2, phase 1
let tv = -v(x_o2p1v) / v(y_o2p1v)
let ti = i(vz_o2p1i) / (1 - i(vz_o2p1i))
let t_o2p1 = (tv * ti - 1) / (tv + ti + 2)
let mag_o2p1 = mag(t_o2p1)
let ph_o2p1 = 180 / pi * cph(t_o2p1)
meas ac ugf_o2p1 when mag_o2p1=1 fall=1
meas ac phase_o2p1 find ph_o2p1 at=ugf_o2p1
let pm_o2p1 = 180 + phase_o2p1
echo "pm_deg = $&pm_o2p1"
echo "pm_o2p1_deg = $&pm_o2p1"
let ugf_o2p1_mhz = ugf_o2p1 / 1e6
echo "ugf_o2p1_mhz = $&ugf_o2p1_mhz"
* OTA3, phase 1
let tv = -v(x_o3p1v) / v(y_o3p1v)
let ti = i(vz_o3p1i) / (1 - i(vz_o3p1i))
let t_o3p1 = (tv * ti - 1) / (tv + ti + 2)
let mag_o3p1 = mag(t_o3p1)
let ph_o3p1 = 180 / pi * cph(t_o3p1)
meas ac ugf_o3p1 when mag_o3p1=1 fall=1
meas ac phase_o3p1 find ph_o3p1 at=ugf_o3p1
let pm_o3p1 = 180 + phase_o3p1
echo "pm_deg = $&pm_o3p1"
echo "pm_o3p1_deg = $&pm_o3p1"
let ugf_o3p1_mhz = ugf_o3p1 / 1e6
echo "ugf_o3p1_mhz = $&ugf_o3p1_mhz"
* OTA1, phase 2
let tv = -v(x_o1p2v) / v(y_o1p2v)
let ti = i(vz_o1p2i) / (1 - i(vz_o1p2i))
let t_o1p2 = (tv * ti - 1) / (tv + ti + 2)
let mag_o1p2 = mag(t_o1p2)
let ph_o1p2 = 180 / pi * cph(t_o1p2)
meas ac ugf_o1p2 when mag_o1p2=1 fall=1
meas ac phase_o1p2 find ph_o1p2 at=ugf_o1p2
let pm_o1p2 = 180 + phase_o1p2
echo "pm_deg = $&pm_o1p2"
echo "pm_o1p2_deg = $&pm_o1p2"
let ugf_o1p2_mhz = ugf_o1p2 / 1e6
echo "ugf_o1p2_mhz = $&ugf_o1p2_mhz"
* OTA2, phase 2
let tv = -v(x_o2p2v) / v(y_o2p2v)
let ti = i(vz_o2p2i) / (1 - i(vz_o2p2i))
let t_o2p2 = (tv * ti - 1) / (tv + ti + 2)
let mag_o2p2 = mag(t_o2p2)
let ph_o2p2 = 180 / pi * cph(t_o2p2)
meas ac ugf_o2p2 when mag_o2p2=1 fall=1
meas ac phase_o2p2 find ph_o2p2 at=ugf_o2p2
let pm_o2p2 = 180 + phase_o2p2
echo "pm_deg = $&pm_o2p2"
echo "pm_o2p2_deg = $&pm_o2p2"
let ugf_o2p2_mhz = ugf_o2p2 / 1e6
echo "ugf_o2p2_mhz = $&ugf_o2p2_mhz"
* OTA3, phase 2
let tv = -v(x_o3p2v) / v(y_o3p2v)
let ti = i(vz_o3p2i) / (1 - i(vz_o3p2i))
let t_o3p2 = (tv * ti - 1) / (tv + ti + 2)
let mag_o3p2 = mag(t_o3p2)
let ph_o3p2 = 180 / pi * cph(t_o3p2)
meas ac ugf_o3p2 when mag_o3p2=1 fall=1
meas ac phase_o3p2 find ph_o3p2 at=ugf_o3p2
let pm_o3p2 = 180 + phase_o3p2
echo "pm_deg = $&pm_o3p2"
echo "pm_o3p2_deg = $&pm_o3p2"
let ugf_o3p2_mhz = ugf_o3p2 / 1e6
echo "ugf_o3p2_mhz = $&ugf_o3p2_mhz"
quit
.endc
.end
