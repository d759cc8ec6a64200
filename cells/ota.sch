v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vb}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=t0}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=t2}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=t3}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=t4}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=t5}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=th}
T {Two-stage Miller OTA, NMOS self-cascode input pair, cascode (mid-node) compensation, 6-bit trim with a half-LSB search shift} -400 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTT l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, 2 units (2.1 uA) on vb, self-cascode for output resistance, 0.18 V headroom at slow_cold} 110 -20 0 0 0.2 0.2 {}
T {each finger is the bias cell's 8/1 over 2/2 unit, drawn apart because a wider finger carries more current per um} 110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MTB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=tail_mid}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1T l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=stage1}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=mid_p}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
T {input pair top device, W/L 16 so the bottom device sets gm; shields the bottom from drain swing; two 8u fingers} 110 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=mid_p}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
T {input pair 4/1 in weak inversion, sets the offset (about 2 mV sigma)} 110 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M2T l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 520 -430 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 520 -370 0 1 {name=l19 lab=mid_n}
C {lab_pin.sym} 520 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=M2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l22 lab=mid_n}
C {lab_pin.sym} 520 -210 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 520 -240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 20 -730 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l27 lab=stage1}
C {lab_pin.sym} 20 -700 0 1 {name=l28 lab=vdd}
T {PMOS mirror load, L 2u for output resistance (PMOS Early voltage is high)} 110 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 520 -730 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 520 -670 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 520 -700 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M6 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 1020 -730 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -670 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1020 -700 0 1 {name=l36 lab=vdd}
T {second stage, wide for weak inversion: gm about 140 uS at 6.5 uA sets the second pole} 1110 -720 0 0 0.2 0.2 {}
T {three 8u fingers, the fewest within the models' 10 um finger range, since each finger extracts as a device} 1110 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M7T l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 1020 -430 0 1 {name=l38 lab=out}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=sink_mid}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=vss}
T {second-stage sink, 6 units (6.5 uA), self-cascode because a single NMOS has an Early voltage of only 2 to 4 V} 1110 -420 0 0 0.2 0.2 {}
T {unit fingers kept apart, as in the tail} 1110 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=M7B l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 1020 -270 0 1 {name=l42 lab=sink_mid}
C {lab_pin.sym} 1020 -210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=CC w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 1 {name=l45 lab=mid_p}
C {lab_pin.sym} 1500 -670 0 1 {name=l46 lab=out}
T {Miller capacitor 0.86 pF into the low-impedance self-cascode node: no right-half-plane zero and no nulling resistor} 1610 -720 0 0 0.2 0.2 {}
T {Trim DAC on vb sinks about 0.5 uA in binary steps of about 8 nA (0.55 mV at the input). A set bit steers its leg to mid_n, which lowers the output} -200 330 0 0 0.2 0.2 {}
T {unit: A over B, two 0.6u/10u in series (12 um2 and L 20u in all) for matching and a low drain effect, since the models hold only to L 10u. MSB four units and bit 4 two, each straight to vss, so both see the same drain and source as every unit} -200 370 0 0 0.2 0.2 {}
T {R-2R ladder of the same unit for bit 3 down to the half leg, series element = one 0.6u/10u device, half a unit} 910 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l63 lab=t5}
C {lab_pin.sym} 20 1110 0 1 {name=l64 lab=mid_n}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=leg5}
C {lab_pin.sym} 20 1140 0 1 {name=l66 lab=vss}
T {steering switches, injected at the self-cascode mid nodes so DIBL does not skew the bits} 110 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l67 lab=t5_b}
C {lab_pin.sym} 20 1270 0 1 {name=l68 lab=mid_p}
C {lab_pin.sym} 20 1330 0 1 {name=l69 lab=leg5}
C {lab_pin.sym} 20 1300 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=l71 lab=t5}
C {lab_pin.sym} 20 1430 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 20 1490 0 1 {name=l73 lab=t5_b}
C {lab_pin.sym} 20 1460 0 1 {name=l74 lab=vdd}
T {bit inverter} 110 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MIN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1620 0 0 {name=l75 lab=t5}
C {lab_pin.sym} 20 1590 0 1 {name=l76 lab=t5_b}
C {lab_pin.sym} 20 1650 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 0 {name=l87 lab=t4}
C {lab_pin.sym} 420 1110 0 1 {name=l88 lab=mid_n}
C {lab_pin.sym} 420 1170 0 1 {name=l89 lab=leg4}
C {lab_pin.sym} 420 1140 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l91 lab=t4_b}
C {lab_pin.sym} 420 1270 0 1 {name=l92 lab=mid_p}
C {lab_pin.sym} 420 1330 0 1 {name=l93 lab=leg4}
C {lab_pin.sym} 420 1300 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1460 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1460 0 0 {name=l95 lab=t4}
C {lab_pin.sym} 420 1430 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 420 1490 0 1 {name=l97 lab=t4_b}
C {lab_pin.sym} 420 1460 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1620 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1620 0 0 {name=l99 lab=t4}
C {lab_pin.sym} 420 1590 0 1 {name=l100 lab=t4_b}
C {lab_pin.sym} 420 1650 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 1620 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MS3 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 820 0 0 {name=l107 lab=vb}
C {lab_pin.sym} 820 790 0 1 {name=l108 lab=ladder2}
C {lab_pin.sym} 820 850 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 820 820 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=MN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1140 0 0 {name=l111 lab=t3}
C {lab_pin.sym} 820 1110 0 1 {name=l112 lab=mid_n}
C {lab_pin.sym} 820 1170 0 1 {name=l113 lab=leg3}
C {lab_pin.sym} 820 1140 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l115 lab=t3_b}
C {lab_pin.sym} 820 1270 0 1 {name=l116 lab=mid_p}
C {lab_pin.sym} 820 1330 0 1 {name=l117 lab=leg3}
C {lab_pin.sym} 820 1300 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1460 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1460 0 0 {name=l119 lab=t3}
C {lab_pin.sym} 820 1430 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 820 1490 0 1 {name=l121 lab=t3_b}
C {lab_pin.sym} 820 1460 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1620 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1620 0 0 {name=l123 lab=t3}
C {lab_pin.sym} 820 1590 0 1 {name=l124 lab=t3_b}
C {lab_pin.sym} 820 1650 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 820 1620 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MS2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 820 0 0 {name=l131 lab=vb}
C {lab_pin.sym} 1220 790 0 1 {name=l132 lab=ladder1}
C {lab_pin.sym} 1220 850 0 1 {name=l133 lab=ladder2}
C {lab_pin.sym} 1220 820 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1140 0 0 {name=l135 lab=t2}
C {lab_pin.sym} 1220 1110 0 1 {name=l136 lab=mid_n}
C {lab_pin.sym} 1220 1170 0 1 {name=l137 lab=leg2}
C {lab_pin.sym} 1220 1140 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l139 lab=t2_b}
C {lab_pin.sym} 1220 1270 0 1 {name=l140 lab=mid_p}
C {lab_pin.sym} 1220 1330 0 1 {name=l141 lab=leg2}
C {lab_pin.sym} 1220 1300 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1460 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1460 0 0 {name=l143 lab=t2}
C {lab_pin.sym} 1220 1430 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1220 1490 0 1 {name=l145 lab=t2_b}
C {lab_pin.sym} 1220 1460 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1620 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1620 0 0 {name=l147 lab=t2}
C {lab_pin.sym} 1220 1590 0 1 {name=l148 lab=t2_b}
C {lab_pin.sym} 1220 1650 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1620 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 820 0 0 {name=MS1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 820 0 0 {name=l155 lab=vb}
C {lab_pin.sym} 1620 790 0 1 {name=l156 lab=ladder0}
C {lab_pin.sym} 1620 850 0 1 {name=l157 lab=ladder1}
C {lab_pin.sym} 1620 820 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1140 0 0 {name=l159 lab=t1}
C {lab_pin.sym} 1620 1110 0 1 {name=l160 lab=mid_n}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=leg1}
C {lab_pin.sym} 1620 1140 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l163 lab=t1_b}
C {lab_pin.sym} 1620 1270 0 1 {name=l164 lab=mid_p}
C {lab_pin.sym} 1620 1330 0 1 {name=l165 lab=leg1}
C {lab_pin.sym} 1620 1300 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1460 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1460 0 0 {name=l167 lab=t1}
C {lab_pin.sym} 1620 1430 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1620 1490 0 1 {name=l169 lab=t1_b}
C {lab_pin.sym} 1620 1460 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1620 0 0 {name=l171 lab=t1}
C {lab_pin.sym} 1620 1590 0 1 {name=l172 lab=t1_b}
C {lab_pin.sym} 1620 1650 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1620 1620 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1140 0 0 {name=MN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1140 0 0 {name=l179 lab=t0}
C {lab_pin.sym} 2020 1110 0 1 {name=l180 lab=mid_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l181 lab=leg0}
C {lab_pin.sym} 2020 1140 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l183 lab=t0_b}
C {lab_pin.sym} 2020 1270 0 1 {name=l184 lab=mid_p}
C {lab_pin.sym} 2020 1330 0 1 {name=l185 lab=leg0}
C {lab_pin.sym} 2020 1300 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1460 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1460 0 0 {name=l187 lab=t0}
C {lab_pin.sym} 2020 1430 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 2020 1490 0 1 {name=l189 lab=t0_b}
C {lab_pin.sym} 2020 1460 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1620 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1620 0 0 {name=l191 lab=t0}
C {lab_pin.sym} 2020 1590 0 1 {name=l192 lab=t0_b}
C {lab_pin.sym} 2020 1650 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2020 1620 0 1 {name=l194 lab=vss}
T {half-LSB leg, one more ladder section below leg 0} 2510 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 820 0 0 {name=MS0 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 820 0 0 {name=l203 lab=vb}
C {lab_pin.sym} 2020 790 0 1 {name=l204 lab=ladder_half}
C {lab_pin.sym} 2020 850 0 1 {name=l205 lab=ladder0}
C {lab_pin.sym} 2020 820 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1140 0 0 {name=MNH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1140 0 0 {name=l207 lab=th_b}
C {lab_pin.sym} 2420 1110 0 1 {name=l208 lab=mid_n}
C {lab_pin.sym} 2420 1170 0 1 {name=l209 lab=leg_half}
C {lab_pin.sym} 2420 1140 0 1 {name=l210 lab=vss}
T {th steers the other way: high sends the half leg to mid_p and raises the output by half an LSB, low adds it to the code} 2510 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MPH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l211 lab=th}
C {lab_pin.sym} 2420 1270 0 1 {name=l212 lab=mid_p}
C {lab_pin.sym} 2420 1330 0 1 {name=l213 lab=leg_half}
C {lab_pin.sym} 2420 1300 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1460 0 0 {name=MIPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1460 0 0 {name=l215 lab=th}
C {lab_pin.sym} 2420 1430 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 2420 1490 0 1 {name=l217 lab=th_b}
C {lab_pin.sym} 2420 1460 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1620 0 0 {name=MINH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1620 0 0 {name=l219 lab=th}
C {lab_pin.sym} 2420 1590 0 1 {name=l220 lab=th_b}
C {lab_pin.sym} 2420 1650 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2420 1620 0 1 {name=l222 lab=vss}
T {ladder termination to mid_p, half an LSB: with th high, code 32 sits where the 6-bit ladder centred it} 2910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MU5_0A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 500 0 0 {name=l401 lab=vb}
C {lab_pin.sym} -180 470 0 1 {name=l402 lab=leg5}
C {lab_pin.sym} -180 530 0 1 {name=l403 lab=u5_0}
C {lab_pin.sym} -180 500 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 660 0 0 {name=MU5_0B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 660 0 0 {name=l405 lab=vb}
C {lab_pin.sym} -180 630 0 1 {name=l406 lab=u5_0}
C {lab_pin.sym} -180 690 0 1 {name=l407 lab=vss}
C {lab_pin.sym} -180 660 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 820 0 0 {name=MU5_1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 820 0 0 {name=l409 lab=vb}
C {lab_pin.sym} -180 790 0 1 {name=l410 lab=leg5}
C {lab_pin.sym} -180 850 0 1 {name=l411 lab=u5_1}
C {lab_pin.sym} -180 820 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 980 0 0 {name=MU5_1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 980 0 0 {name=l413 lab=vb}
C {lab_pin.sym} -180 950 0 1 {name=l414 lab=u5_1}
C {lab_pin.sym} -180 1010 0 1 {name=l415 lab=vss}
C {lab_pin.sym} -180 980 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MU5_2A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l417 lab=vb}
C {lab_pin.sym} 20 470 0 1 {name=l418 lab=leg5}
C {lab_pin.sym} 20 530 0 1 {name=l419 lab=u5_2}
C {lab_pin.sym} 20 500 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MU5_2B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l421 lab=vb}
C {lab_pin.sym} 20 630 0 1 {name=l422 lab=u5_2}
C {lab_pin.sym} 20 690 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MU5_3A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l425 lab=vb}
C {lab_pin.sym} 20 790 0 1 {name=l426 lab=leg5}
C {lab_pin.sym} 20 850 0 1 {name=l427 lab=u5_3}
C {lab_pin.sym} 20 820 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MU5_3B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l429 lab=vb}
C {lab_pin.sym} 20 950 0 1 {name=l430 lab=u5_3}
C {lab_pin.sym} 20 1010 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MU4_0A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l433 lab=vb}
C {lab_pin.sym} 420 470 0 1 {name=l434 lab=leg4}
C {lab_pin.sym} 420 530 0 1 {name=l435 lab=u4_0}
C {lab_pin.sym} 420 500 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MU4_0B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=l437 lab=vb}
C {lab_pin.sym} 420 630 0 1 {name=l438 lab=u4_0}
C {lab_pin.sym} 420 690 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=MU4_1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 820 0 0 {name=l441 lab=vb}
C {lab_pin.sym} 420 790 0 1 {name=l442 lab=leg4}
C {lab_pin.sym} 420 850 0 1 {name=l443 lab=u4_1}
C {lab_pin.sym} 420 820 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=MU4_1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 980 0 0 {name=l445 lab=vb}
C {lab_pin.sym} 420 950 0 1 {name=l446 lab=u4_1}
C {lab_pin.sym} 420 1010 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 420 980 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=ML3A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l449 lab=vb}
C {lab_pin.sym} 820 470 0 1 {name=l450 lab=leg3}
C {lab_pin.sym} 820 530 0 1 {name=l451 lab=l3}
C {lab_pin.sym} 820 500 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=ML3B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l453 lab=vb}
C {lab_pin.sym} 820 630 0 1 {name=l454 lab=l3}
C {lab_pin.sym} 820 690 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=ML2A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l457 lab=vb}
C {lab_pin.sym} 1220 470 0 1 {name=l458 lab=leg2}
C {lab_pin.sym} 1220 530 0 1 {name=l459 lab=l2}
C {lab_pin.sym} 1220 500 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=ML2B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l461 lab=vb}
C {lab_pin.sym} 1220 630 0 1 {name=l462 lab=l2}
C {lab_pin.sym} 1220 690 0 1 {name=l463 lab=ladder2}
C {lab_pin.sym} 1220 660 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=ML1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l465 lab=vb}
C {lab_pin.sym} 1620 470 0 1 {name=l466 lab=leg1}
C {lab_pin.sym} 1620 530 0 1 {name=l467 lab=l1}
C {lab_pin.sym} 1620 500 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=ML1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 660 0 0 {name=l469 lab=vb}
C {lab_pin.sym} 1620 630 0 1 {name=l470 lab=l1}
C {lab_pin.sym} 1620 690 0 1 {name=l471 lab=ladder1}
C {lab_pin.sym} 1620 660 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=ML0A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l473 lab=vb}
C {lab_pin.sym} 2020 470 0 1 {name=l474 lab=leg0}
C {lab_pin.sym} 2020 530 0 1 {name=l475 lab=l0}
C {lab_pin.sym} 2020 500 0 1 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=ML0B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 660 0 0 {name=l477 lab=vb}
C {lab_pin.sym} 2020 630 0 1 {name=l478 lab=l0}
C {lab_pin.sym} 2020 690 0 1 {name=l479 lab=ladder0}
C {lab_pin.sym} 2020 660 0 1 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MLHA l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l481 lab=vb}
C {lab_pin.sym} 2420 470 0 1 {name=l482 lab=leg_half}
C {lab_pin.sym} 2420 530 0 1 {name=l483 lab=lh}
C {lab_pin.sym} 2420 500 0 1 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MLHB l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 660 0 0 {name=l485 lab=vb}
C {lab_pin.sym} 2420 630 0 1 {name=l486 lab=lh}
C {lab_pin.sym} 2420 690 0 1 {name=l487 lab=ladder_half}
C {lab_pin.sym} 2420 660 0 1 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MLTA l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 500 0 0 {name=l489 lab=vb}
C {lab_pin.sym} 2820 470 0 1 {name=l490 lab=mid_p}
C {lab_pin.sym} 2820 530 0 1 {name=l491 lab=lt}
C {lab_pin.sym} 2820 500 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=MLTB l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 660 0 0 {name=l493 lab=vb}
C {lab_pin.sym} 2820 630 0 1 {name=l494 lab=lt}
C {lab_pin.sym} 2820 690 0 1 {name=l495 lab=ladder_half}
C {lab_pin.sym} 2820 660 0 1 {name=l496 lab=vss}
