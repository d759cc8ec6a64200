* Clock generator stimulus and loads

* Supplies, clock through the bench source impedance
vvdd vdd 0 {vdd}
vref vcm 0 {vdd/2}
vclk clk_src 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclk clk_src clk 100

* Control inputs from kit inverters, as the trim logic drives them
* run is low from t_run to t_ramp_end, and ramp1 is high from t_ramp to t_ramp_end.
vrun run_n 0 pwl(0 0 {t_run} 0 {t_run+1n} {vdd} {t_ramp_end} {vdd} {t_ramp_end+1n} 0)
vramp ramp1_n 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp+1n} 0 {t_ramp_end} 0 {t_ramp_end+1n} {vdd})
xrun run run_n vdd 0 sg13g2_inv_2
xramp1 ramp1 ramp1_n vdd 0 sg13g2_inv_2
xramp2 ramp2 vdd vdd 0 sg13g2_inv_2
xramp3 ramp3 vdd vdd 0 sg13g2_inv_2

* Plate and out switches
xpa1 vcm vcm pa pab vdd 0 tgate_small
xpa2 vcm vcm pa pab vdd 0 tgate_small
xpa3 vcm vcm pa pab vdd 0 tgate_small
xpa4 vcm vcm pa pab vdd 0 tgate_small
xpa5 vcm vcm pa pab vdd 0 tgate_small
xpa6 vcm vcm pa pab vdd 0 tgate

* Input and vcm switches
xp11 vcm vcm p1 p1b vdd 0 tgate
xp12 vcm vcm p1 p1b vdd 0 tgate
xp13 vcm vcm p1 p1b vdd 0 tgate
xp14 vcm vcm p1 p1b vdd 0 tgate
xp21 vcm vcm p2 p2b vdd 0 tgate
xp22 vcm vcm p2 p2b vdd 0 tgate

* Reset switches
xr1 vcm vcm r1 r1b vdd 0 tgate_small
xr2 vcm vcm r2 r2b vdd 0 tgate_small
xr3 vcm vcm r3 r3b vdd 0 tgate_small

* Short switch, the ends of the trim-feedback path and the half-LSB steering
* One steering gate and the inverter input sit on each line, since either line
* can drive the DAC's half-LSB input.
.subckt short_load vdd vss vcm s sb
xshort vcm vcm s sb vdd vss tgate_small
xfeed_in vcm vcm s sb vdd vss tgate_small
xfeed_out vcm vcm s sb vdd vss tgate_small
xsteer vss s vss vss sg13_lv_nmos w=0.5u l=0.5u
xsteerb vss sb vss vss sg13_lv_nmos w=0.5u l=0.5u
xinvn half_n s vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvp half_n s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvbn halfb_n sb vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvbp halfb_n sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends short_load
xs1 vdd 0 vcm s1 s1b short_load
xs2 vdd 0 vcm s2 s2b short_load
xs3 vdd 0 vcm s3 s3b short_load

xcmp vdd 0 vcm vcm strobe cmp 0 0 comparator
