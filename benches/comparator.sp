Spodix comparator threshold

.param period=26.4620u
.param t_first={period/2} t_sweep={t_first+period} t_step={t_sweep+period/2+2u}
.param strobes=37 tstop={t_sweep+strobes*period+100n}

* Supplies, vcm through the bench source and its on-chip decoupling
vvdd vdd 0 {vdd}
vcmp vdd vdd_cmp 0
vref vref 0 {vdd/2}
rvcm vref vcm 1k
xcvcm vcm 0 cap_cmim w=36.5u l=36.5u m=1
iref vdd ibias 1u
xbias vdd 0 ibias vb vb2 vb3 bias

* OTA under trim, as its output stage (about 1/gm) and the feedback and plate capacitors on y
ryo ysrc y 5k
cyo y 0 1.5p

* Multiplexer, trim-feedback chain to the virtual ground, short switch, and the open park switch
xmux y tap vdd 0 vdd 0 tgate_small
xf1 f1 tap vdd 0 vdd 0 tgate_small
xf2 f2 f1 vdd 0 vdd 0 tgate_small
xf3 f3 f2 vdd 0 vdd 0 tgate_small
xf4 f4 f3 vdd 0 vdd 0 tgate_small
xf5 f5 f4 vdd 0 vdd 0 tgate_small
xf6 f6 f5 vdd 0 vdd 0 tgate_small
xf7 f7 f6 vdd 0 vdd 0 tgate_small
xf8 f8 f7 vdd 0 vdd 0 tgate_small
xf9 f9 f8 vdd 0 vdd 0 tgate_small
xsw vg f9 vdd 0 vdd 0 tgate_small
xsh vcm vg vdd 0 vdd 0 tgate_small
xpark vcm tap 0 vdd vdd 0 tgate_small
xwtap tap 0 cparasitic C=15f

* Strobe from a kit inverter: one decision, then clk held high with en low for most
* of a period (the filter running), then the sweep with one decision a period.
* The edges are listed one by one, because ngspice 45 steps over some corners of a
* repeating pulse or pwl source, and the latch then resolves inside one long step.
vstb stb_src 0 pwl(0 {vdd} {t_first} {vdd} {t_first+2n} 0
+ {t_sweep+0*period} 0 {t_sweep+0*period+2n} {vdd} {t_sweep+0.5*period} {vdd} {t_sweep+0.5*period+2n} 0
+ {t_sweep+1*period} 0 {t_sweep+1*period+2n} {vdd} {t_sweep+1.5*period} {vdd} {t_sweep+1.5*period+2n} 0
+ {t_sweep+2*period} 0 {t_sweep+2*period+2n} {vdd} {t_sweep+2.5*period} {vdd} {t_sweep+2.5*period+2n} 0
+ {t_sweep+3*period} 0 {t_sweep+3*period+2n} {vdd} {t_sweep+3.5*period} {vdd} {t_sweep+3.5*period+2n} 0
+ {t_sweep+4*period} 0 {t_sweep+4*period+2n} {vdd} {t_sweep+4.5*period} {vdd} {t_sweep+4.5*period+2n} 0
+ {t_sweep+5*period} 0 {t_sweep+5*period+2n} {vdd} {t_sweep+5.5*period} {vdd} {t_sweep+5.5*period+2n} 0
+ {t_sweep+6*period} 0 {t_sweep+6*period+2n} {vdd} {t_sweep+6.5*period} {vdd} {t_sweep+6.5*period+2n} 0
+ {t_sweep+7*period} 0 {t_sweep+7*period+2n} {vdd} {t_sweep+7.5*period} {vdd} {t_sweep+7.5*period+2n} 0
+ {t_sweep+8*period} 0 {t_sweep+8*period+2n} {vdd} {t_sweep+8.5*period} {vdd} {t_sweep+8.5*period+2n} 0
+ {t_sweep+9*period} 0 {t_sweep+9*period+2n} {vdd} {t_sweep+9.5*period} {vdd} {t_sweep+9.5*period+2n} 0
+ {t_sweep+10*period} 0 {t_sweep+10*period+2n} {vdd} {t_sweep+10.5*period} {vdd} {t_sweep+10.5*period+2n} 0
+ {t_sweep+11*period} 0 {t_sweep+11*period+2n} {vdd} {t_sweep+11.5*period} {vdd} {t_sweep+11.5*period+2n} 0
+ {t_sweep+12*period} 0 {t_sweep+12*period+2n} {vdd} {t_sweep+12.5*period} {vdd} {t_sweep+12.5*period+2n} 0
+ {t_sweep+13*period} 0 {t_sweep+13*period+2n} {vdd} {t_sweep+13.5*period} {vdd} {t_sweep+13.5*period+2n} 0
+ {t_sweep+14*period} 0 {t_sweep+14*period+2n} {vdd} {t_sweep+14.5*period} {vdd} {t_sweep+14.5*period+2n} 0
+ {t_sweep+15*period} 0 {t_sweep+15*period+2n} {vdd} {t_sweep+15.5*period} {vdd} {t_sweep+15.5*period+2n} 0
+ {t_sweep+16*period} 0 {t_sweep+16*period+2n} {vdd} {t_sweep+16.5*period} {vdd} {t_sweep+16.5*period+2n} 0
+ {t_sweep+17*period} 0 {t_sweep+17*period+2n} {vdd} {t_sweep+17.5*period} {vdd} {t_sweep+17.5*period+2n} 0
+ {t_sweep+18*period} 0 {t_sweep+18*period+2n} {vdd} {t_sweep+18.5*period} {vdd} {t_sweep+18.5*period+2n} 0
+ {t_sweep+19*period} 0 {t_sweep+19*period+2n} {vdd} {t_sweep+19.5*period} {vdd} {t_sweep+19.5*period+2n} 0
+ {t_sweep+20*period} 0 {t_sweep+20*period+2n} {vdd} {t_sweep+20.5*period} {vdd} {t_sweep+20.5*period+2n} 0
+ {t_sweep+21*period} 0 {t_sweep+21*period+2n} {vdd} {t_sweep+21.5*period} {vdd} {t_sweep+21.5*period+2n} 0
+ {t_sweep+22*period} 0 {t_sweep+22*period+2n} {vdd} {t_sweep+22.5*period} {vdd} {t_sweep+22.5*period+2n} 0
+ {t_sweep+23*period} 0 {t_sweep+23*period+2n} {vdd} {t_sweep+23.5*period} {vdd} {t_sweep+23.5*period+2n} 0
+ {t_sweep+24*period} 0 {t_sweep+24*period+2n} {vdd} {t_sweep+24.5*period} {vdd} {t_sweep+24.5*period+2n} 0
+ {t_sweep+25*period} 0 {t_sweep+25*period+2n} {vdd} {t_sweep+25.5*period} {vdd} {t_sweep+25.5*period+2n} 0
+ {t_sweep+26*period} 0 {t_sweep+26*period+2n} {vdd} {t_sweep+26.5*period} {vdd} {t_sweep+26.5*period+2n} 0
+ {t_sweep+27*period} 0 {t_sweep+27*period+2n} {vdd} {t_sweep+27.5*period} {vdd} {t_sweep+27.5*period+2n} 0
+ {t_sweep+28*period} 0 {t_sweep+28*period+2n} {vdd} {t_sweep+28.5*period} {vdd} {t_sweep+28.5*period+2n} 0
+ {t_sweep+29*period} 0 {t_sweep+29*period+2n} {vdd} {t_sweep+29.5*period} {vdd} {t_sweep+29.5*period+2n} 0
+ {t_sweep+30*period} 0 {t_sweep+30*period+2n} {vdd} {t_sweep+30.5*period} {vdd} {t_sweep+30.5*period+2n} 0
+ {t_sweep+31*period} 0 {t_sweep+31*period+2n} {vdd} {t_sweep+31.5*period} {vdd} {t_sweep+31.5*period+2n} 0
+ {t_sweep+32*period} 0 {t_sweep+32*period+2n} {vdd} {t_sweep+32.5*period} {vdd} {t_sweep+32.5*period+2n} 0
+ {t_sweep+33*period} 0 {t_sweep+33*period+2n} {vdd} {t_sweep+33.5*period} {vdd} {t_sweep+33.5*period+2n} 0
+ {t_sweep+34*period} 0 {t_sweep+34*period+2n} {vdd} {t_sweep+34.5*period} {vdd} {t_sweep+34.5*period+2n} 0
+ {t_sweep+35*period} 0 {t_sweep+35*period+2n} {vdd} {t_sweep+35.5*period} {vdd} {t_sweep+35.5*period+2n} 0
+ {t_sweep+36*period} 0 {t_sweep+36*period+2n} {vdd} {t_sweep+36.5*period} {vdd} {t_sweep+36.5*period+2n} 0
+ {t_sweep+37*period} 0 {t_sweep+37*period+2n} {vdd})
rstb stb_src stb_n 100
xstb clk stb_n vdd 0 sg13g2_inv_1
xwclk clk 0 cparasitic C=20f
ven en_src 0 pwl(0 0 {t_first+2u} 0 {t_first+2u+2n} {vdd} {t_sweep-6u} {vdd} {t_sweep-6u+2n} 0)
ren en_src en_n 100
xen en en_n vdd 0 sg13g2_inv_1

xdut vdd_cmp 0 tap vcm clk q en vb comparator
xload qn q vdd 0 sg13g2_inv_1

* Start the set-reset latch low
* The operating point leaves it balanced between its states, and in that state
* it loads the StrongARM outputs unequally during the first decision.
.ic v(q)=0 v(xdut.qb)={vdd}

* Staircase at y, 0.3 mV a step up and back down, each step 2 us after a decision
vy ysrc vref pwl(0 -2.7m
+ {t_step+0*period} -2.7m {t_step+0*period+1u} -2.4m
+ {t_step+1*period} -2.4m {t_step+1*period+1u} -2.1m
+ {t_step+2*period} -2.1m {t_step+2*period+1u} -1.8m
+ {t_step+3*period} -1.8m {t_step+3*period+1u} -1.5m
+ {t_step+4*period} -1.5m {t_step+4*period+1u} -1.2m
+ {t_step+5*period} -1.2m {t_step+5*period+1u} -0.9m
+ {t_step+6*period} -0.9m {t_step+6*period+1u} -0.6m
+ {t_step+7*period} -0.6m {t_step+7*period+1u} -0.3m
+ {t_step+8*period} -0.3m {t_step+8*period+1u} 0.0m
+ {t_step+9*period} 0.0m {t_step+9*period+1u} 0.3m
+ {t_step+10*period} 0.3m {t_step+10*period+1u} 0.6m
+ {t_step+11*period} 0.6m {t_step+11*period+1u} 0.9m
+ {t_step+12*period} 0.9m {t_step+12*period+1u} 1.2m
+ {t_step+13*period} 1.2m {t_step+13*period+1u} 1.5m
+ {t_step+14*period} 1.5m {t_step+14*period+1u} 1.8m
+ {t_step+15*period} 1.8m {t_step+15*period+1u} 2.1m
+ {t_step+16*period} 2.1m {t_step+16*period+1u} 2.4m
+ {t_step+17*period} 2.4m {t_step+17*period+1u} 2.7m
+ {t_step+18*period} 2.7m {t_step+18*period+1u} 2.4m
+ {t_step+19*period} 2.4m {t_step+19*period+1u} 2.1m
+ {t_step+20*period} 2.1m {t_step+20*period+1u} 1.8m
+ {t_step+21*period} 1.8m {t_step+21*period+1u} 1.5m
+ {t_step+22*period} 1.5m {t_step+22*period+1u} 1.2m
+ {t_step+23*period} 1.2m {t_step+23*period+1u} 0.9m
+ {t_step+24*period} 0.9m {t_step+24*period+1u} 0.6m
+ {t_step+25*period} 0.6m {t_step+25*period+1u} 0.3m
+ {t_step+26*period} 0.3m {t_step+26*period+1u} 0.0m
+ {t_step+27*period} 0.0m {t_step+27*period+1u} -0.3m
+ {t_step+28*period} -0.3m {t_step+28*period+1u} -0.6m
+ {t_step+29*period} -0.6m {t_step+29*period+1u} -0.9m
+ {t_step+30*period} -0.9m {t_step+30*period+1u} -1.2m
+ {t_step+31*period} -1.2m {t_step+31*period+1u} -1.5m
+ {t_step+32*period} -1.5m {t_step+32*period+1u} -1.8m
+ {t_step+33*period} -1.8m {t_step+33*period+1u} -2.1m
+ {t_step+34*period} -2.1m {t_step+34*period+1u} -2.4m
+ {t_step+35*period} -2.4m {t_step+35*period+1u} -2.7m
+ )

* Tighten reltol to 5e-4
* At 1e-3, 4 of 60 mismatch runs stopped at a strobe edge with 'timestep too
* small', and 1 of 60 at 5e-4 until clk had its wire load.
.option reltol=5e-4
.tran 1u {tstop} 0 5u

* Supply current while on, over whole periods of the sweep, and with en low
.meas tran idd_on avg i(vcmp) from={t_sweep} to={t_sweep+36*period}
.meas tran idd_off avg i(vcmp) from={t_first+8u} to={t_sweep-7u}
.meas tran cmp_idd_ua param='idd_on*1e6'
.meas tran cmp_idd_off_na param='idd_off*1e9'

.control
run
wrdata comparator.dat v(clk) v(tap) v(vcm) v(q)
quit
.endc
.end
