Spodix 1 kHz tone

.param period=26.4620u fin=1000 amplitude=0.2
.param t_release={2.25*period} tstop={128*period}
.include harness.spice

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n) i(vvdd)
* Cap the step at 100 ns
* The trim search at the start ramps each OTA open loop into a rail, where a
* longer step can leave the PSP model at NaN.
.tran 1u {tstop} 0 0.1u
.meas tran idd avg i(vvdd) from={88*period} to={128*period}
.meas tran idd_ua param='-idd*1e6'

.control
run
wrdata tone.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
quit
.endc
.end
