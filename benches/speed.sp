Spodix 20-period slice of the 1 kHz tone

.param period=26.4620u fin=1000 amplitude=0.2
.param t_release={2.25*period} tstop={20*period}
.include harness.spice

.save v(out)
* Cap the step at 100 ns
* The trim search at the start ramps each OTA open loop into a rail, where a
* longer step can leave the PSP model at NaN.
.tran 1u {tstop} 0 0.1u

.control
run
rusage
quit
.endc
.end
