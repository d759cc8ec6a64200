Spodix 4 kHz tone

.param period=26.4620u fin=4000 amplitude=0.2
.param t_release={2*tstop} t_reset={3*tstop} tstop={45*period}
.include harness.spice

* rst_n stays low, so the filter runs with every trim code at mid-scale from the start;
* the trim bench runs the search and the filter after it
* 25 periods after the ring are 2.6 periods of the tone, enough for a row with 4 dB of
* margin

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n) i(vvdd)
.tran 1u {tstop}
.meas tran idd avg i(vvdd) from={20*period} to={45*period}
.meas tran idd_ua param='-idd*1e6'

.control
run
wrdata tone.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
quit
.endc
.end
