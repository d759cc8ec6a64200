* Spodix transient harness

.include ../netlist/spodix.spice
.include ../netlist/spodix_logic.spice

* Supplies and references
vvdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rvcm vref vcm 1k
iref vdd ibias 1u

* Clock, rising half a period in; reset released at t_release and asserted again at t_reset
vclk clk_src 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd} {t_reset} {vdd} {t_reset+2n} 0)
rrst rst_src rst_n 100

* Tone through the source impedance
vsig sig 0 sin({vdd/2} {amplitude} {fin})
rsig sig in 10k

* ADC sampling capacitor: on out while its clock is high, discharged to ground while it is low
* The ADC clock is clk delayed by t_adc, so that the ADC opens its switch after the
* out switch has opened on the advanced phase.
.param t_adc=10n
vclk_adc clk_adc_src 0 pulse(0 {vdd} {period/2+t_adc} 2n 2n {period/2-2n} {period})
rclk_adc clk_adc_src clk_adc 100
xadcinv adc_onb clk_adc vdd 0 sg13g2_inv_1
xadcon adc_on adc_onb vdd 0 sg13g2_inv_1
xadcs out adc adc_on adc_onb vdd 0 tgate
xadcd 0 adc adc_onb adc_on vdd 0 tgate
xcadc adc 0 cap_cmim w=36.5u l=36.5u m=1

* Start the clock generator's flush latch in the running state
* Its phase-1 latch holds at the operating point, where clk is low, and both of
* its states solve the DC equations, so Newton's method can fail between them
* (slow_cold, mismatch sample 2 of the trim bench). The first phase 1 rewrites it
* from run in any case.
.nodeset v(xdut.xclkgen.run_p1b)=0

* Start the floating plates at vcm
* The operating point leaves a plate that hangs between a capacitor and an open
* switch at whatever its leakage gives, and the filter then rings for some 40
* periods (up to 90 mV at fast_hot).
.ic v(xdut.xladder.f11)={vdd/2} v(xdut.xladder.f1in)={vdd/2} v(xdut.xladder.f21)={vdd/2}
+ v(xdut.xladder.f22)={vdd/2} v(xdut.xladder.f2in)={vdd/2} v(xdut.xladder.f32)={vdd/2}
+ v(xdut.xladder.f33)={vdd/2}

* Filter and trim logic
xdut vdd 0 vcm ibias clk in out run ramp1 ramp2 ramp3
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 cmp spodix
xlogic vdd 0 clk rst_n cmp run ramp1 ramp2 ramp3
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 done spodix_logic
