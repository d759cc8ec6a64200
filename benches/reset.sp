Spodix reset in the middle of the search

* rst_n falls again in phase 1 of a decision of OTA2 and stays low, so the filter
* runs from whatever the search left, with every code at mid-scale
.param period=26.4620u fin=1000 amplitude=0
.param t_release={2.25*period} t_reset={t_release+12.5*period} tstop={t_reset+12*period}
.include harness.spice

.save v(out) v(clk_adc) v(vcm) v(rst_n)

.tran 1u {tstop}

.control
run
wrdata reset.dat v(out) v(clk_adc) v(vcm) v(rst_n)
quit
.endc
.end
