Spodix start-up trim

.param period=26.4620u fin=1000 amplitude=0
.param t_release={9.25*period} t_reset={2*tstop} tstop={46*period}
.include harness.spice

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xdut.y1) v(xdut.y2) v(xdut.y3)

.tran 1u {tstop}

.control
run
wrdata trim.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xdut.y1) v(xdut.y2) v(xdut.y3)
rusage
quit
.endc
.end
