Spodix 20-period slice of the 1 kHz tone

.param period=26.4620u fin=1000 amplitude=0.2
.param t_release={2.25*period} tstop={20*period}
.include harness.spice

.save v(out)
* The harness's step limiter guards the trim search at the start
.tran 1u {tstop}

.control
run
rusage
quit
.endc
.end
