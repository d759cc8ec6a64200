* Spodix trim logic

.subckt spodix_logic vdd vss clk rst_n cmp run ramp1 ramp2 ramp3
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 c0 c1 c2 c3 c4 c5 done

* input receivers
* Kit inverters square up the inputs and load the drivers like real gates, with
* wire estimates for the logic's input pins, and digital inverters restore the
* polarity. One threshold on the bridges, because
* a 0 -> U -> 1 step would give the RTL two clock edges.
xin_clk   clk_n   clk   vdd vss sg13g2_inv_1
xin_rst_n rst_n_n rst_n vdd vss sg13g2_inv_1
xin_cmp   cmp_n   cmp   vdd vss sg13g2_inv_1
xwclk_n   clk_n   vss cparasitic C=5f
xwrst_n_n rst_n_n vss cparasitic C=5f
xwcmp_n   cmp_n   vss cparasitic C=5f
ain [clk_n rst_n_n cmp_n] [d_clk_n d_rst_n_n d_cmp_n] receiver
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
ainv_clk d_clk_n d_clk inverter
ainv_rst_n d_rst_n_n d_rst_n inverter
ainv_cmp d_cmp_n d_cmp inverter

* trim sequencer
acore [d_clk d_rst_n d_cmp]
+ [d_run_n d_ramp3 d_ramp2 d_ramp1
+  d_a5_n d_a4 d_a3 d_a2 d_a1 d_a0 d_b5_n d_b4 d_b3 d_b2 d_b1 d_b0
+  d_c5_n d_c4 d_c3 d_c2 d_c1 d_c0 d_done] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spodix_trim.vvp"]

* invert the lines that reset to 0
* d_cosim starts every output at 0, so these lines read 1 at the DC operating
* point and their kit inverters below give the reset level.
ainv_ramp1 d_ramp1 d_ramp1_n inverter
ainv_ramp2 d_ramp2 d_ramp2_n inverter
ainv_ramp3 d_ramp3 d_ramp3_n inverter
ainv_a0 d_a0 d_a0_n inverter
ainv_a1 d_a1 d_a1_n inverter
ainv_a2 d_a2 d_a2_n inverter
ainv_a3 d_a3 d_a3_n inverter
ainv_a4 d_a4 d_a4_n inverter
ainv_b0 d_b0 d_b0_n inverter
ainv_b1 d_b1 d_b1_n inverter
ainv_b2 d_b2 d_b2_n inverter
ainv_b3 d_b3 d_b3_n inverter
ainv_b4 d_b4 d_b4_n inverter
ainv_c0 d_c0 d_c0_n inverter
ainv_c1 d_c1 d_c1_n inverter
ainv_c2 d_c2 d_c2_n inverter
ainv_c3 d_c3 d_c3_n inverter
ainv_c4 d_c4 d_c4_n inverter
ainv_done d_done d_done_n inverter
.model inverter d_inverter(rise_delay=1n fall_delay=1n)

* output bridges
aout [d_run_n d_ramp1_n d_ramp2_n d_ramp3_n
+  d_a0_n d_a1_n d_a2_n d_a3_n d_a4_n d_a5_n d_b0_n d_b1_n d_b2_n d_b3_n d_b4_n d_b5_n
+  d_c0_n d_c1_n d_c2_n d_c3_n d_c4_n d_c5_n d_done_n]
+ [run_n ramp1_n ramp2_n ramp3_n
+  a0_n a1_n a2_n a3_n a4_n a5_n b0_n b1_n b2_n b3_n b4_n b5_n
+  c0_n c1_n c2_n c3_n c4_n c5_n done_n] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output drivers
* Control lines switch the filter and comparator, so they get the x2 cells.
xrun   run   run_n   vdd vss sg13g2_inv_2
xramp1 ramp1 ramp1_n vdd vss sg13g2_inv_2
xramp2 ramp2 ramp2_n vdd vss sg13g2_inv_2
xramp3 ramp3 ramp3_n vdd vss sg13g2_inv_2
xa0 a0 a0_n vdd vss sg13g2_inv_1
xa1 a1 a1_n vdd vss sg13g2_inv_1
xa2 a2 a2_n vdd vss sg13g2_inv_1
xa3 a3 a3_n vdd vss sg13g2_inv_1
xa4 a4 a4_n vdd vss sg13g2_inv_1
xa5 a5 a5_n vdd vss sg13g2_inv_1
xb0 b0 b0_n vdd vss sg13g2_inv_1
xb1 b1 b1_n vdd vss sg13g2_inv_1
xb2 b2 b2_n vdd vss sg13g2_inv_1
xb3 b3 b3_n vdd vss sg13g2_inv_1
xb4 b4 b4_n vdd vss sg13g2_inv_1
xb5 b5 b5_n vdd vss sg13g2_inv_1
xc0 c0 c0_n vdd vss sg13g2_inv_1
xc1 c1 c1_n vdd vss sg13g2_inv_1
xc2 c2 c2_n vdd vss sg13g2_inv_1
xc3 c3 c3_n vdd vss sg13g2_inv_1
xc4 c4 c4_n vdd vss sg13g2_inv_1
xc5 c5 c5_n vdd vss sg13g2_inv_1
xdone done done_n vdd vss sg13g2_inv_1

.ends spodix_logic
