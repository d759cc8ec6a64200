Spodix clock generator edges and search controls

.param period=26.4620u
.param t_run={1.75*period} t_ramp={2.75*period} t_ramp_end={3.75*period}
.param t_settle={2*period+50n} t_decide={3*period+50n} t_end={4*period+200n}

* run falls, and one period later ramp1 rises and falls, each in the middle of a
* phase 1, where the clock generator must hold them off until the next phase 2.
.include clkgen_loads.spice
xdut vdd 0 clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen

* Fine steps, because the edges are timed to a few ps
.option reltol=1e-5
.tran 0.1n {t_end} 0 20n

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

* Short and reset lines at the start and end of the decision period
.meas tran s1_on when v(s1)={vdd/2} rise=1 td={t_ramp}
.meas tran s1b_on when v(s1b)={vdd/2} fall=1 td={t_ramp}
.meas tran skew_ps param='(s1b_on - s1_on)*1e12'
.meas tran s1_idle when v(s1)={vdd/2} fall=1 td={t_ramp_end}
.meas tran s1b_idle when v(s1b)={vdd/2} rise=1 td={t_ramp_end}
.meas tran skew_ps param='(s1b_idle - s1_idle)*1e12'
.meas tran r1_open when v(r1)={vdd/2} fall=1 td={t_ramp}
.meas tran r1b_open when v(r1b)={vdd/2} rise=1 td={t_ramp}
.meas tran skew_ps param='(r1b_open - r1_open)*1e12'
.meas tran r1_close when v(r1)={vdd/2} rise=1 td={t_ramp_end}
.meas tran r1b_close when v(r1b)={vdd/2} fall=1 td={t_ramp_end}
.meas tran skew_ps param='(r1b_close - r1_close)*1e12'

* Retiming: ramp1 moves in phase 1, the short follows only after the next falling clk edge
.meas tran clk_fall_ramp when v(clk)={vdd/2} fall=1 td={t_ramp}
.meas tran control_delay_ns param='(s1_on - clk_fall_ramp)*1e9'
.meas tran clk_fall_ramp_end when v(clk)={vdd/2} fall=1 td={t_ramp_end}
.meas tran control_delay_ns param='(s1_idle - clk_fall_ramp_end)*1e9'

* Held lines, as a share of vdd away from the rail that they hold
* While run is low, p1 stays off and p2 on. In the settling period every reset
* stays closed. Through the decision period the plate phase and the reset of
* OTA1 stay off, its short on, and the other resets on.
.meas tran p1_high max v(p1) from={t_settle} to={t_end}
.meas tran hold_pct param='100*p1_high/vdd'
.meas tran p1b_low min v(p1b) from={t_settle} to={t_end}
.meas tran hold_pct param='100*(vdd - p1b_low)/vdd'
.meas tran p2_low min v(p2) from={t_settle} to={t_end}
.meas tran hold_pct param='100*(vdd - p2_low)/vdd'
.meas tran p2b_high max v(p2b) from={t_settle} to={t_end}
.meas tran hold_pct param='100*p2b_high/vdd'
.meas tran r1_settle min v(r1) from={t_settle} to={3*period}
.meas tran hold_pct param='100*(vdd - r1_settle)/vdd'
.meas tran r1b_settle max v(r1b) from={t_settle} to={3*period}
.meas tran hold_pct param='100*r1b_settle/vdd'
.meas tran pa_high max v(pa) from={t_decide} to={4*period}
.meas tran hold_pct param='100*pa_high/vdd'
.meas tran pab_low min v(pab) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - pab_low)/vdd'
.meas tran r1_high max v(r1) from={t_decide} to={4*period}
.meas tran hold_pct param='100*r1_high/vdd'
.meas tran r1b_low min v(r1b) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - r1b_low)/vdd'
.meas tran s1_low min v(s1) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - s1_low)/vdd'
.meas tran s1b_high max v(s1b) from={t_decide} to={4*period}
.meas tran hold_pct param='100*s1b_high/vdd'
.meas tran r2_low min v(r2) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - r2_low)/vdd'
.meas tran r2b_high max v(r2b) from={t_decide} to={4*period}
.meas tran hold_pct param='100*r2b_high/vdd'

* Strobe held high while running, low through phase 1 of the search
.meas tran strobe_running min v(strobe) from={0.5*period} to={t_run}
.meas tran hold_pct param='100*(vdd - strobe_running)/vdd'
.meas tran strobe_search max v(strobe) from={3.5*period+50n} to={4*period-50n}
.meas tran hold_pct param='100*strobe_search/vdd'

* Clock input to the advanced edge, at mid-supply and fully off
.meas tran clk_fall1 when v(clk)={vdd/2} fall=1
.meas tran pa_delay_ns param='(pa_fall - clk_fall1)*1e9'
.meas tran pa_off_ns param='(max(pa_off, pab_off) - clk_fall1)*1e9'

.end
