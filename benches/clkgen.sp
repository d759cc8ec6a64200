Spodix clock generator edges

.param period=26.4620u
.param t_step={1.75*period}

* Supplies, clock through the bench source impedance
vvdd vdd 0 {vdd}
vref vcm 0 {vdd/2}
vclk clk_src 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclk clk_src clk 100

* Control inputs from kit inverters, as the trim logic drives them
* run falls and ramp1 rises in the middle of a phase 1, which the clock
* generator must hold off until phase 2.
vrun run_n 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
vramp ramp1_n 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} 0)
xrun run run_n vdd 0 sg13g2_inv_2
xramp1 ramp1 ramp1_n vdd 0 sg13g2_inv_2
xramp2 ramp2 vdd vdd 0 sg13g2_inv_2
xramp3 ramp3 vdd vdd 0 sg13g2_inv_2

xdut vdd 0 clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen

* Switch loads as in the filter
xpa1 vcm vcm pa pab vdd 0 tgate
xpa2 vcm vcm pa pab vdd 0 tgate
xpa3 vcm vcm pa pab vdd 0 tgate
xpa4 vcm vcm pa pab vdd 0 tgate
xpa5 vcm vcm pa pab vdd 0 tgate
xpa6 vcm vcm pa pab vdd 0 tgate
xp11 vcm vcm p1 p1b vdd 0 tgate
xp12 vcm vcm p1 p1b vdd 0 tgate
xp13 vcm vcm p1 p1b vdd 0 tgate
xp14 vcm vcm p1 p1b vdd 0 tgate
xp21 vcm vcm p2 p2b vdd 0 tgate
xp22 vcm vcm p2 p2b vdd 0 tgate
xr1 vcm vcm r1 r1b vdd 0 tgate
xr2 vcm vcm r2 r2b vdd 0 tgate
xr3 vcm vcm r3 r3b vdd 0 tgate
xs1 vcm vcm s1 s1b vdd 0 tgate
xs2 vcm vcm s2 s2b vdd 0 tgate
xs3 vcm vcm s3 s3b vdd 0 tgate
xcmp vdd 0 vcm vcm strobe cmp comparator

* Fine steps, because the edges are timed to a few ps
.option reltol=1e-5
.tran 0.1n {2.8*period} 0 20n

* End of phase 1: plate switches off, then input switches, then phase 2
.meas tran pa_off when v(pa)={0.1*vdd} fall=1
.meas tran pab_off when v(pab)={0.9*vdd} rise=1
.meas tran p1_leave when v(p1)={0.9*vdd} fall=1
.meas tran p1b_leave when v(p1b)={0.1*vdd} rise=1
.meas tran p1_off when v(p1)={0.1*vdd} fall=1
.meas tran p1b_off when v(p1b)={0.9*vdd} rise=1
.meas tran p2_on when v(p2)={0.1*vdd} rise=1
.meas tran p2b_on when v(p2b)={0.9*vdd} fall=1
.meas tran r1_on when v(r1)={0.1*vdd} rise=1
.meas tran r1b_on when v(r1b)={0.9*vdd} fall=1
.meas tran advance_ns param='(min(p1_leave, p1b_leave) - max(pa_off, pab_off))*1e9'
.meas tran gap_ns param='(min(min(p2_on, p2b_on), min(r1_on, r1b_on)) - max(p1_off, p1b_off))*1e9'

* Start of phase 1: phase 2 and resets off, then both phase-1 phases on
.meas tran p2_off when v(p2)={0.1*vdd} fall=2
.meas tran p2b_off when v(p2b)={0.9*vdd} rise=2
.meas tran r1_off when v(r1)={0.1*vdd} fall=2
.meas tran r1b_off when v(r1b)={0.9*vdd} rise=2
.meas tran pa_on when v(pa)={0.1*vdd} rise=2
.meas tran pab_on when v(pab)={0.9*vdd} fall=2
.meas tran p1_on when v(p1)={0.1*vdd} rise=2
.meas tran p1b_on when v(p1b)={0.9*vdd} fall=2
.meas tran gap_ns param='(min(min(pa_on, pab_on), min(p1_on, p1b_on)) - max(max(p2_off, p2b_off), max(r1_off, r1b_off)))*1e9'

* Skew of each complementary pair at mid-supply, both edges
.meas tran pa_fall when v(pa)={vdd/2} fall=1
.meas tran pab_rise when v(pab)={vdd/2} rise=1
.meas tran skew_ps param='(pab_rise - pa_fall)*1e12'
.meas tran pa_rise when v(pa)={vdd/2} rise=2
.meas tran pab_fall when v(pab)={vdd/2} fall=2
.meas tran skew_ps param='(pab_fall - pa_rise)*1e12'
.meas tran p1_fall when v(p1)={vdd/2} fall=1
.meas tran p1b_rise when v(p1b)={vdd/2} rise=1
.meas tran skew_ps param='(p1b_rise - p1_fall)*1e12'
.meas tran p1_rise when v(p1)={vdd/2} rise=2
.meas tran p1b_fall when v(p1b)={vdd/2} fall=2
.meas tran skew_ps param='(p1b_fall - p1_rise)*1e12'
.meas tran p2_rise when v(p2)={vdd/2} rise=1
.meas tran p2b_fall when v(p2b)={vdd/2} fall=1
.meas tran skew_ps param='(p2b_fall - p2_rise)*1e12'
.meas tran p2_fall when v(p2)={vdd/2} fall=2
.meas tran p2b_rise when v(p2b)={vdd/2} rise=2
.meas tran skew_ps param='(p2b_rise - p2_fall)*1e12'
.meas tran r1_rise when v(r1)={vdd/2} rise=1
.meas tran r1b_fall when v(r1b)={vdd/2} fall=1
.meas tran skew_ps param='(r1b_fall - r1_rise)*1e12'
.meas tran r1_fall when v(r1)={vdd/2} fall=2
.meas tran r1b_rise when v(r1b)={vdd/2} rise=2
.meas tran skew_ps param='(r1b_rise - r1_fall)*1e12'

* Retiming: OTA2 goes idle after run falls, but its reset must follow at the next phase 2
.meas tran clk_fall when v(clk)={vdd/2} fall=2
.meas tran r2_idle when v(r2)={vdd/2} rise=1 td={t_step}
.meas tran control_delay_ns param='(r2_idle - clk_fall)*1e9'

* Clock input to the advanced edge, and the strobe held high while running
.meas tran clk_fall1 when v(clk)={vdd/2} fall=1
.meas tran pa_delay_ns param='(pa_fall - clk_fall1)*1e9'
.meas tran strobe_running min v(strobe) from={0.5*period} to={t_step}
.meas tran strobe_search max v(strobe) from={2.55*period} to={2.8*period}

.end
