Spodix start-up trim

.param period=26.4620u fin=1000 amplitude=0
.param t_release={9.25*period} t_reset={2*tstop} tstop={46*period}
.include harness.spice

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xdut.y1) v(xdut.y2) v(xdut.y3)

* Truncation tolerance 5 instead of the configuration's 7: the run of mismatch sample 6
* at typical stopped at 476.329 us at 7 and ran to its end at 5 (Simulation in the
* design notes). Set in .control, because the configuration's .option comes first
* and a later .option line does not override it.
.tran 1u {tstop}

.control
option xtrtol=5
run
wrdata trim.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xdut.y1) v(xdut.y2) v(xdut.y3)
rusage
quit
.endc
.end
