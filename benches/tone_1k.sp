Spodix 1 kHz tone

.param period=26.4620u fin=1000 amplitude=0.2
.param t_release={2*tstop} t_reset={3*tstop} tstop={60*period}
.include harness.spice

* rst_n stays low, so the filter runs with every trim code at mid-scale from the start;
* the trim bench runs the search and the filter after it

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n) i(vvdd)
.tran 1u {tstop}
.meas tran idd avg i(vvdd) from={20*period} to={60*period}
.meas tran idd_ua param='-idd*1e6'

.control
run
wrdata tone.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
quit
.endc
.end
