Spodix clock generator edges, search controls and flush

.param period=26.4620u
.param t_run={1.75*period} t_ramp={2.75*period} t_ramp_end={3.75*period}
.param t_edge={1.9*period} t_decide={3*period+50n} t_flush={4*period} t_end={5.5*period+200n}

* run falls, and one period later ramp1 rises for one period, each in the middle
* of a phase 1. ramp1 then falls as run rises, as after a reset in the middle
* of a decision, and the generator must hold every reset on for one more period.
* The edges are timed at the falling clk edge two periods in and the rising edge
* after it, where the generator runs whatever state its latches powered up in.
.include clkgen_loads.spice
xdut vdd 0 clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen

* Fine steps, because the edges are timed to a few ps
.option reltol=1e-5
.tran 0.1n {t_end} 0 20n

* End of phase 1: plate switches off, then input switches, then phase 2
.meas tran pa_off when v(pa)={0.1*vdd} fall=1 td={t_edge}
.meas tran pab_off when v(pab)={0.9*vdd} rise=1 td={t_edge}
.meas tran p1_leave when v(p1)={0.9*vdd} fall=1 td={t_edge}
.meas tran p1b_leave when v(p1b)={0.1*vdd} rise=1 td={t_edge}
.meas tran p1_off when v(p1)={0.1*vdd} fall=1 td={t_edge}
.meas tran p1b_off when v(p1b)={0.9*vdd} rise=1 td={t_edge}
.meas tran p2_on when v(p2)={0.1*vdd} rise=1 td={t_edge}
.meas tran p2b_on when v(p2b)={0.9*vdd} fall=1 td={t_edge}
.meas tran r1_on when v(r1)={0.1*vdd} rise=1 td={t_edge}
.meas tran r1b_on when v(r1b)={0.9*vdd} fall=1 td={t_edge}
.meas tran advance_ns param='(min(p1_leave, p1b_leave) - max(pa_off, pab_off))*1e9'
.meas tran gap_ns param='(min(min(p2_on, p2b_on), min(r1_on, r1b_on)) - max(p1_off, p1b_off))*1e9'

* Start of phase 1: phase 2 and resets off, then both phase-1 phases on
.meas tran p2_off when v(p2)={0.1*vdd} fall=1 td={t_edge+period/2}
.meas tran p2b_off when v(p2b)={0.9*vdd} rise=1 td={t_edge+period/2}
.meas tran r1_off when v(r1)={0.1*vdd} fall=1 td={t_edge+period/2}
.meas tran r1b_off when v(r1b)={0.9*vdd} rise=1 td={t_edge+period/2}
.meas tran pa_on when v(pa)={0.1*vdd} rise=1 td={t_edge+period/2}
.meas tran pab_on when v(pab)={0.9*vdd} fall=1 td={t_edge+period/2}
.meas tran p1_on when v(p1)={0.1*vdd} rise=1 td={t_edge+period/2}
.meas tran p1b_on when v(p1b)={0.9*vdd} fall=1 td={t_edge+period/2}
.meas tran gap_ns param='(min(min(pa_on, pab_on), min(p1_on, p1b_on)) - max(max(p2_off, p2b_off), max(r1_off, r1b_off)))*1e9'

* Skew of each complementary pair at mid-supply, both edges
.meas tran pa_fall when v(pa)={vdd/2} fall=1 td={t_edge}
.meas tran pab_rise when v(pab)={vdd/2} rise=1 td={t_edge}
.meas tran skew_ps param='(pab_rise - pa_fall)*1e12'
.meas tran pa_rise when v(pa)={vdd/2} rise=1 td={t_edge+period/2}
.meas tran pab_fall when v(pab)={vdd/2} fall=1 td={t_edge+period/2}
.meas tran skew_ps param='(pab_fall - pa_rise)*1e12'
.meas tran p1_fall when v(p1)={vdd/2} fall=1 td={t_edge}
.meas tran p1b_rise when v(p1b)={vdd/2} rise=1 td={t_edge}
.meas tran skew_ps param='(p1b_rise - p1_fall)*1e12'
.meas tran p1_rise when v(p1)={vdd/2} rise=1 td={t_edge+period/2}
.meas tran p1b_fall when v(p1b)={vdd/2} fall=1 td={t_edge+period/2}
.meas tran skew_ps param='(p1b_fall - p1_rise)*1e12'
.meas tran p2_rise when v(p2)={vdd/2} rise=1 td={t_edge}
.meas tran p2b_fall when v(p2b)={vdd/2} fall=1 td={t_edge}
.meas tran skew_ps param='(p2b_fall - p2_rise)*1e12'
.meas tran p2_fall when v(p2)={vdd/2} fall=1 td={t_edge+period/2}
.meas tran p2b_rise when v(p2b)={vdd/2} rise=1 td={t_edge+period/2}
.meas tran skew_ps param='(p2b_rise - p2_fall)*1e12'
.meas tran r1_rise when v(r1)={vdd/2} rise=1 td={t_edge}
.meas tran r1b_fall when v(r1b)={vdd/2} fall=1 td={t_edge}
.meas tran skew_ps param='(r1b_fall - r1_rise)*1e12'
.meas tran r1_fall when v(r1)={vdd/2} fall=1 td={t_edge+period/2}
.meas tran r1b_rise when v(r1b)={vdd/2} rise=1 td={t_edge+period/2}
.meas tran skew_ps param='(r1b_rise - r1_fall)*1e12'

* Short lines at the start and end of the decision period, reset lines at its end
.meas tran s1_on when v(s1)={vdd/2} rise=1 td={t_ramp}
.meas tran s1b_on when v(s1b)={vdd/2} fall=1 td={t_ramp}
.meas tran skew_ps param='(s1b_on - s1_on)*1e12'
.meas tran s1_idle when v(s1)={vdd/2} fall=1 td={t_ramp_end}
.meas tran s1b_idle when v(s1b)={vdd/2} rise=1 td={t_ramp_end}
.meas tran skew_ps param='(s1b_idle - s1_idle)*1e12'
.meas tran r1_close when v(r1)={vdd/2} rise=1 td={t_ramp_end}
.meas tran r1b_close when v(r1b)={vdd/2} fall=1 td={t_ramp_end}
.meas tran skew_ps param='(r1b_close - r1_close)*1e12'

* Retiming: ramp1 moves in phase 1, the short follows only after the next falling clk edge
.meas tran clk_fall_ramp when v(clk)={vdd/2} fall=1 td={t_ramp}
.meas tran control_delay_ns param='(s1_on - clk_fall_ramp)*1e9'
.meas tran clk_fall_ramp_end when v(clk)={vdd/2} fall=1 td={t_ramp_end}
.meas tran control_delay_ns param='(s1_idle - clk_fall_ramp_end)*1e9'

* Flush: after run rises, r1 stays on for one whole period and then follows p2
.meas tran r1_flush_end when v(r1)={vdd/2} fall=1 td={t_flush+100n}
.meas tran flush_periods param='(r1_flush_end - clk_fall_ramp_end)/period'

* Held lines, as a share of vdd away from the rail that they hold
* The flush latches have no reset and may power up in either state, so the
* resets must be open by the phase 1 of the second period.
.meas tran r1_start max v(r1) from={1.5*period+50n} to={2*period-50n}
.meas tran hold_pct param='100*r1_start/vdd'
.meas tran r1b_start min v(r1b) from={1.5*period+50n} to={2*period-50n}
.meas tran hold_pct param='100*(vdd - r1b_start)/vdd'

* In the settling period run is low and no ramp is high, so p1 and p2 run.
.meas tran p1_settle min v(p1) from={2.5*period+50n} to={3*period-50n}
.meas tran hold_pct param='100*(vdd - p1_settle)/vdd'
.meas tran p2_settle max v(p2) from={2.5*period+50n} to={3*period-50n}
.meas tran hold_pct param='100*p2_settle/vdd'

* Through the decision the plate and input phases stay off and p2 on, the
* reset of OTA1 stays off and its short on, and the other resets stay on.
.meas tran pa_high max v(pa) from={t_decide} to={4*period}
.meas tran hold_pct param='100*pa_high/vdd'
.meas tran pab_low min v(pab) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - pab_low)/vdd'
.meas tran p1_high max v(p1) from={t_decide} to={4*period}
.meas tran hold_pct param='100*p1_high/vdd'
.meas tran p1b_low min v(p1b) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - p1b_low)/vdd'
.meas tran p2_low min v(p2) from={t_decide} to={4*period}
.meas tran hold_pct param='100*(vdd - p2_low)/vdd'
.meas tran p2b_high max v(p2b) from={t_decide} to={4*period}
.meas tran hold_pct param='100*p2b_high/vdd'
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

* In the flush period every reset stays on while pa, p1 and p2 run.
.meas tran r1_flush min v(r1) from={t_flush+100n} to={5.5*period-50n}
.meas tran hold_pct param='100*(vdd - r1_flush)/vdd'
.meas tran r1b_flush max v(r1b) from={t_flush+100n} to={5.5*period-50n}
.meas tran hold_pct param='100*r1b_flush/vdd'
.meas tran r3_flush min v(r3) from={t_flush+100n} to={5.5*period-50n}
.meas tran hold_pct param='100*(vdd - r3_flush)/vdd'
.meas tran pa_flush min v(pa) from={4.5*period+50n} to={5*period-50n}
.meas tran hold_pct param='100*(vdd - pa_flush)/vdd'
.meas tran p1_flush min v(p1) from={4.5*period+50n} to={5*period-50n}
.meas tran hold_pct param='100*(vdd - p1_flush)/vdd'
.meas tran p2_flush max v(p2) from={4.5*period+50n} to={5*period-50n}
.meas tran hold_pct param='100*p2_flush/vdd'

* Strobe held high while running, low through phase 1 of the search
.meas tran strobe_running min v(strobe) from={0.5*period} to={t_run}
.meas tran hold_pct param='100*(vdd - strobe_running)/vdd'
.meas tran strobe_search max v(strobe) from={3.5*period+50n} to={4*period-50n}
.meas tran hold_pct param='100*strobe_search/vdd'

* Clock input to the advanced edge, at mid-supply and fully off
.meas tran clk_fall1 when v(clk)={vdd/2} fall=1 td={t_edge}
.meas tran pa_delay_ns param='(pa_fall - clk_fall1)*1e9'
.meas tran pa_off_ns param='(max(pa_off, pab_off) - clk_fall1)*1e9'

.control
run

* Find the largest excursion of any generator node beyond a rail
* The list holds every net of the generator's netlist and its outputs. A net
* that the run lacks is reported, and the figure is then left unprinted.
set nodes = ( xdut.advanced xdut.delayed xdut.free xdut.hold xdut.phase2_n xdut.phase2_pass )
set nodes = ( $nodes xdut.reset_phase xdut.reset_phase_b xdut.run_f xdut.run_fb xdut.run_l )
set nodes = ( $nodes xdut.run_lb xdut.run_p1b xdut.net1 xdut.net2 xdut.net3 xdut.net4 xdut.net5 )
set nodes = ( $nodes xdut.net6 xdut.net7 xdut.net8 xdut.net9 xdut.net10 xdut.net11 xdut.net12 )
set nodes = ( $nodes xdut.net13 xdut.net14 xdut.net15 xdut.net16 xdut.net17 xdut.net18 )
set nodes = ( $nodes xdut.net19 xdut.net20 xdut.net21 xdut.net22 xdut.net23 xdut.net24 )
set nodes = ( $nodes xdut.net25 xdut.net26 xdut.net27 xdut.net28 xdut.net29 xdut.net30 )
set nodes = ( $nodes xdut.net31 xdut.net32 xdut.net33 xdut.net34 )
set nodes = ( $nodes pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b s1 s1b s2 s2b s3 s3b strobe )
let rail_excursion_v = 0
let missing = 0
foreach node $nodes
  let above = -1
  let below = -1
  let above = vecmax(v($node) - v(vdd))
  let below = -vecmin(v($node))
  if above = -1
    echo missing node $node
    let missing = missing + 1
  end
  if above > rail_excursion_v
    let rail_excursion_v = above
  end
  if below > rail_excursion_v
    let rail_excursion_v = below
  end
end
if missing = 0
  print rail_excursion_v
end
quit
.endc

.end
