Spodix earlier clock generator CPU time, 10 periods

* The generator of the reference commit, netlisted by make clkgen-cpu
.param period=26.4620u tstop={10*period}
.param t_run={2.75*period} t_ramp={3.75*period} t_ramp_end={6.75*period}
.include clkgen_loads.spice
.include ../build/reference/clkgen_reference.spice
xdut vdd 0 clk run ramp1 ramp2 ramp3 pa pab p1 p1b p2 p2b r1 r1b r2 r2b r3 r3b
+ s1 s1b s2 s2b s3 s3b strobe clkgen_reference

.tran 1u {tstop}

.control
run
rusage all
quit
.endc
.end
