Spodix start-up trim

.param period=26.4620u fin=1000 amplitude=0
.param t_release={17.25*period} tstop={60*period}
.include harness.spice

* Start the floating plates at vcm
* The operating point leaves a plate that hangs between a capacitor and an open
* switch at whatever its leakage gives, and the filter then rings for some 40
* periods (up to 90 mV at fast_hot) before the untrimmed offset can be read.
.ic v(xdut.xladder.f11)={vdd/2} v(xdut.xladder.f1in)={vdd/2} v(xdut.xladder.f21)={vdd/2}
+ v(xdut.xladder.f22)={vdd/2} v(xdut.xladder.f2in)={vdd/2} v(xdut.xladder.f32)={vdd/2}
+ v(xdut.xladder.f33)={vdd/2}

.save v(out) v(clk_adc) v(vcm) v(done) v(rst_n)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

* Cap the step at 50 ns
* An OTA under trim ramps open loop into a supply rail. A longer step across that
* corner lets the Newton iterates run far past the supplies until the PSP model
* returns NaN, and ngspice starts every shorter retry from that NaN. A 100 ns cap
* still stopped 2 of 30 runs at fast_hot, on clk edges.
.tran 1u {tstop} 0 0.05u

.control
run
wrdata trim.dat v(out) v(clk_adc) v(vcm) v(done) v(rst_n) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
quit
.endc
.end
