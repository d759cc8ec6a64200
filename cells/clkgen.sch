v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator with advanced plate phase} -100 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 90 0 0 {name=p4 lab=run}
C {ipin.sym} 0 120 0 0 {name=p5 lab=ramp1}
C {ipin.sym} 0 150 0 0 {name=p6 lab=ramp2}
C {ipin.sym} 0 180 0 0 {name=p7 lab=ramp3}
C {opin.sym} 0 210 0 0 {name=p8 lab=pa}
C {opin.sym} 0 240 0 0 {name=p9 lab=pab}
C {opin.sym} 0 270 0 0 {name=p10 lab=p1}
C {opin.sym} 0 300 0 0 {name=p11 lab=p1b}
C {opin.sym} 0 330 0 0 {name=p12 lab=p2}
C {opin.sym} 0 360 0 0 {name=p13 lab=p2b}
C {opin.sym} 0 390 0 0 {name=p14 lab=r1}
C {opin.sym} 0 420 0 0 {name=p15 lab=r1b}
C {opin.sym} 0 450 0 0 {name=p16 lab=r2}
C {opin.sym} 0 480 0 0 {name=p17 lab=r2b}
C {opin.sym} 0 510 0 0 {name=p18 lab=r3}
C {opin.sym} 0 540 0 0 {name=p19 lab=r3b}
C {opin.sym} 0 570 0 0 {name=p20 lab=s1}
C {opin.sym} 0 600 0 0 {name=p21 lab=s1b}
C {opin.sym} 0 630 0 0 {name=p22 lab=s2}
C {opin.sym} 0 660 0 0 {name=p23 lab=s2b}
C {opin.sym} 0 690 0 0 {name=p24 lab=s3}
C {opin.sym} 0 720 0 0 {name=p25 lab=s3b}
C {opin.sym} 0 750 0 0 {name=p26 lab=strobe}
T {Clock input} 240 1005 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 320 1100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 1070 0 1 {name=l3 lab=cb}
C {lab_pin.sym} 320 1130 0 1 {name=l4 lab=vss}
T {squares up the 2 ns bench edge} 260 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 620 1100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 620 1070 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 1130 0 1 {name=l8 lab=cb}
T {twice the NMOS width for balanced edges} 560 1145 0 0 0.15 0.15 {}
T {Advance: input switches open about 3 ns after the plate switches} 240 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1495 0 0 {name=MDA1N l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1495 0 0 {name=l9 lab=cb}
C {lab_pin.sym} 320 1495 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 1465 0 1 {name=l11 lab=ca_s}
C {lab_pin.sym} 320 1525 0 1 {name=l12 lab=vss}
T {long channel sets the advance, 2.6 to 2.9 ns over the corners} 260 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1495 0 0 {name=MDA1P l=6u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1495 0 0 {name=l13 lab=cb}
C {lab_pin.sym} 620 1495 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 1465 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 1525 0 1 {name=l16 lab=ca_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1495 0 0 {name=MDA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1495 0 0 {name=l17 lab=ca_s}
C {lab_pin.sym} 920 1495 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 920 1465 0 1 {name=l19 lab=cab}
C {lab_pin.sym} 920 1525 0 1 {name=l20 lab=vss}
T {restores a sharp edge for the gates} 860 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1495 0 0 {name=MDA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1495 0 0 {name=l21 lab=ca_s}
C {lab_pin.sym} 1220 1495 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1220 1465 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 1525 0 1 {name=l24 lab=cab}
T {Gap: phase 2 starts one gap after the input switches open, and phase 1 one gap after phase 2 ends} 240 1795 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1890 0 0 {name=MDG1N l=18u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l25 lab=cab}
C {lab_pin.sym} 320 1890 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 1860 0 1 {name=l27 lab=cd_s}
C {lab_pin.sym} 320 1920 0 1 {name=l28 lab=vss}
T {long channel sets both gaps, 7.1 to 15.6 ns over the corners} 260 1935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1890 0 0 {name=MDG1P l=7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1890 0 0 {name=l29 lab=cab}
C {lab_pin.sym} 620 1890 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 1860 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 1920 0 1 {name=l32 lab=cd_s}
T {shorter than the NMOS, since the gap after phase 2 also holds the advance} 560 1935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1890 0 0 {name=MDG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1890 0 0 {name=l33 lab=cd_s}
C {lab_pin.sym} 920 1890 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 1860 0 1 {name=l35 lab=cdb}
C {lab_pin.sym} 920 1920 0 1 {name=l36 lab=vss}
T {restores a sharp edge for the gates} 860 1935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1890 0 0 {name=MDG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1890 0 0 {name=l37 lab=cd_s}
C {lab_pin.sym} 1220 1890 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 1860 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 1920 0 1 {name=l40 lab=cdb}
T {Phase gates: pa is clk and the delayed clk, p1 the advanced and delayed clk, p2 neither} 240 2190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2285 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2285 0 0 {name=l41 lab=cb}
C {lab_pin.sym} 320 2285 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 320 2255 0 1 {name=l43 lab=a}
C {lab_pin.sym} 320 2315 0 1 {name=l44 lab=vss}
T {pa ends on the clk edge itself} 260 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2285 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2285 0 0 {name=l45 lab=cdb}
C {lab_pin.sym} 620 2285 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 620 2255 0 1 {name=l47 lab=a}
C {lab_pin.sym} 620 2315 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2285 0 0 {name=MPA1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2285 0 0 {name=l49 lab=cb}
C {lab_pin.sym} 920 2285 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 920 2255 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 2315 0 1 {name=l52 lab=na_m}
T {stacked PMOS at 4x to balance the pull-up} 860 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2285 0 0 {name=MPA2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2285 0 0 {name=l53 lab=cdb}
C {lab_pin.sym} 1220 2285 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 2255 0 1 {name=l55 lab=na_m}
C {lab_pin.sym} 1220 2315 0 1 {name=l56 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2285 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2285 0 0 {name=l57 lab=cab}
C {lab_pin.sym} 1520 2285 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1520 2255 0 1 {name=l59 lab=a1}
C {lab_pin.sym} 1520 2315 0 1 {name=l60 lab=vss}
T {same gate as for pa} 1460 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2285 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2285 0 0 {name=l61 lab=cdb}
C {lab_pin.sym} 1820 2285 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1820 2255 0 1 {name=l63 lab=a1}
C {lab_pin.sym} 1820 2315 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2525 0 0 {name=MP11 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2525 0 0 {name=l65 lab=cab}
C {lab_pin.sym} 320 2525 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 2495 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 2555 0 1 {name=l68 lab=n1_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2525 0 0 {name=MP12 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2525 0 0 {name=l69 lab=cdb}
C {lab_pin.sym} 620 2525 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 620 2495 0 1 {name=l71 lab=n1_m}
C {lab_pin.sym} 620 2555 0 1 {name=l72 lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2525 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2525 0 0 {name=l73 lab=cb}
C {lab_pin.sym} 920 2525 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 920 2495 0 1 {name=l75 lab=bn}
C {lab_pin.sym} 920 2555 0 1 {name=l76 lab=nb_m}
T {stacked NMOS at 2x for a sharp falling edge} 860 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2525 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2525 0 0 {name=l77 lab=cdb}
C {lab_pin.sym} 1220 2525 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 2495 0 1 {name=l79 lab=nb_m}
C {lab_pin.sym} 1220 2555 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2525 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2525 0 0 {name=l81 lab=cb}
C {lab_pin.sym} 1520 2525 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1520 2495 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 2555 0 1 {name=l84 lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2525 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2525 0 0 {name=l85 lab=cdb}
C {lab_pin.sym} 1820 2525 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 2495 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 2555 0 1 {name=l88 lab=bn}
T {Advanced phase driver (pa, pab): five plate switches and the out switch} 240 2825 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2920 0 0 {name=MSAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2920 0 0 {name=l89 lab=a}
C {lab_pin.sym} 320 2920 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 320 2890 0 1 {name=l91 lab=a_n}
C {lab_pin.sym} 320 2950 0 1 {name=l92 lab=vss}
T {small, so that its delay matches the pass gate beside it} 260 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2920 0 0 {name=MSAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2920 0 0 {name=l93 lab=a}
C {lab_pin.sym} 620 2920 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 620 2890 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 620 2950 0 1 {name=l96 lab=a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2920 0 0 {name=MTAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2920 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 920 2920 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 920 2890 0 1 {name=l99 lab=a}
C {lab_pin.sym} 920 2950 0 1 {name=l100 lab=a_t}
T {always-on pass gate in place of an inversion, keeps the pair within 100 ps} 860 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2920 0 0 {name=MTAP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2920 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 2920 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1220 2890 0 1 {name=l103 lab=a}
C {lab_pin.sym} 1220 2950 0 1 {name=l104 lab=a_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2920 0 0 {name=MDAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2920 0 0 {name=l105 lab=a_n}
C {lab_pin.sym} 1520 2920 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1520 2890 0 1 {name=l107 lab=pa}
C {lab_pin.sym} 1520 2950 0 1 {name=l108 lab=vss}
T {drives about 90 fF of gates and wire} 1460 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2920 0 0 {name=MDAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2920 0 0 {name=l109 lab=a_n}
C {lab_pin.sym} 1820 2920 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1820 2890 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 2950 0 1 {name=l112 lab=pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3160 0 0 {name=MDABN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3160 0 0 {name=l113 lab=a_t}
C {lab_pin.sym} 320 3160 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 320 3130 0 1 {name=l115 lab=pab}
C {lab_pin.sym} 320 3190 0 1 {name=l116 lab=vss}
T {same as the other driver} 260 3205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3160 0 0 {name=MDABP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3160 0 0 {name=l117 lab=a_t}
C {lab_pin.sym} 620 3160 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 620 3130 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 620 3190 0 1 {name=l120 lab=pab}
C {sg13g2_pr/cap_cpara.sym} 900 3160 0 0 {name=CWPA model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 3130 0 1 {name=l121 lab=pa}
C {lab_pin.sym} 900 3190 0 1 {name=l122 lab=vss}
T {wire estimate} 860 3205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3160 0 0 {name=CWPAB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 3130 0 1 {name=l123 lab=pab}
C {lab_pin.sym} 1200 3190 0 1 {name=l124 lab=vss}
T {wire estimate} 1160 3205 0 0 0.15 0.15 {}
T {Phase 1 driver (p1, p1b): four input-branch switches} 240 3460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3555 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3555 0 0 {name=l125 lab=a1}
C {lab_pin.sym} 320 3555 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 3525 0 1 {name=l127 lab=a1_n}
C {lab_pin.sym} 320 3585 0 1 {name=l128 lab=vss}
T {delay matched to the pass gate} 260 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3555 0 0 {name=MS1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3555 0 0 {name=l129 lab=a1}
C {lab_pin.sym} 620 3555 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 620 3525 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 620 3585 0 1 {name=l132 lab=a1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3555 0 0 {name=MT1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3555 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 920 3555 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 920 3525 0 1 {name=l135 lab=a1}
C {lab_pin.sym} 920 3585 0 1 {name=l136 lab=a1_t}
T {always-on pass gate} 860 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3555 0 0 {name=MT1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3555 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1220 3555 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1220 3525 0 1 {name=l139 lab=a1}
C {lab_pin.sym} 1220 3585 0 1 {name=l140 lab=a1_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3555 0 0 {name=MD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3555 0 0 {name=l141 lab=a1_n}
C {lab_pin.sym} 1520 3555 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 3525 0 1 {name=l143 lab=p1}
C {lab_pin.sym} 1520 3585 0 1 {name=l144 lab=vss}
T {same driver as the plate phase} 1460 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3555 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3555 0 0 {name=l145 lab=a1_n}
C {lab_pin.sym} 1820 3555 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1820 3525 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1820 3585 0 1 {name=l148 lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3795 0 0 {name=MD1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3795 0 0 {name=l149 lab=a1_t}
C {lab_pin.sym} 320 3795 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 320 3765 0 1 {name=l151 lab=p1b}
C {lab_pin.sym} 320 3825 0 1 {name=l152 lab=vss}
T {same as the other driver} 260 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3795 0 0 {name=MD1BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3795 0 0 {name=l153 lab=a1_t}
C {lab_pin.sym} 620 3795 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 620 3765 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 620 3825 0 1 {name=l156 lab=p1b}
C {sg13g2_pr/cap_cpara.sym} 900 3795 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 3765 0 1 {name=l157 lab=p1}
C {lab_pin.sym} 900 3825 0 1 {name=l158 lab=vss}
T {wire estimate} 860 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3795 0 0 {name=CWP1B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 3765 0 1 {name=l159 lab=p1b}
C {lab_pin.sym} 1200 3825 0 1 {name=l160 lab=vss}
T {wire estimate} 1160 3840 0 0 0.15 0.15 {}
T {Phase 2 driver (p2, p2b): two vcm switches and the latch enables, from the inverted phase bn} 240 4095 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4190 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4190 0 0 {name=l161 lab=bn}
C {lab_pin.sym} 320 4190 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 320 4160 0 1 {name=l163 lab=bn_n}
C {lab_pin.sym} 320 4220 0 1 {name=l164 lab=vss}
T {delay matched to the pass gate} 260 4235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4190 0 0 {name=MS2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4190 0 0 {name=l165 lab=bn}
C {lab_pin.sym} 620 4190 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 620 4160 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 620 4220 0 1 {name=l168 lab=bn_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4190 0 0 {name=MT2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4190 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 920 4190 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 920 4160 0 1 {name=l171 lab=bn}
C {lab_pin.sym} 920 4220 0 1 {name=l172 lab=bn_t}
T {always-on pass gate} 860 4235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4190 0 0 {name=MT2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4190 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1220 4190 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1220 4160 0 1 {name=l175 lab=bn}
C {lab_pin.sym} 1220 4220 0 1 {name=l176 lab=bn_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4190 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4190 0 0 {name=l177 lab=bn_n}
C {lab_pin.sym} 1520 4190 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1520 4160 0 1 {name=l179 lab=p2b}
C {lab_pin.sym} 1520 4220 0 1 {name=l180 lab=vss}
T {same driver as the other phases} 1460 4235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4190 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 4190 0 0 {name=l181 lab=bn_n}
C {lab_pin.sym} 1820 4190 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1820 4160 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1820 4220 0 1 {name=l184 lab=p2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4430 0 0 {name=MD2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4430 0 0 {name=l185 lab=bn_t}
C {lab_pin.sym} 320 4430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 320 4400 0 1 {name=l187 lab=p2}
C {lab_pin.sym} 320 4460 0 1 {name=l188 lab=vss}
T {same as the other driver} 260 4475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4430 0 0 {name=MD2BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4430 0 0 {name=l189 lab=bn_t}
C {lab_pin.sym} 620 4430 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 620 4400 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 620 4460 0 1 {name=l192 lab=p2}
C {sg13g2_pr/cap_cpara.sym} 900 4430 0 0 {name=CWP2B model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 4400 0 1 {name=l193 lab=p2b}
C {lab_pin.sym} 900 4460 0 1 {name=l194 lab=vss}
T {wire estimate} 860 4475 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4430 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 4400 0 1 {name=l195 lab=p2}
C {lab_pin.sym} 1200 4460 0 1 {name=l196 lab=vss}
T {wire estimate} 1160 4475 0 0 0.15 0.15 {}
T {Control latches, transparent in phase 2, so that run and ramp move only while every OTA is reset} 240 4730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4825 0 0 {name=MLRUNIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4825 0 0 {name=l197 lab=p2}
C {lab_pin.sym} 320 4825 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 320 4795 0 1 {name=l199 lab=run}
C {lab_pin.sym} 320 4855 0 1 {name=l200 lab=run_l}
T {input pass gate, from the logic's x2 inverter} 260 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4825 0 0 {name=MLRUNIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4825 0 0 {name=l201 lab=p2b}
C {lab_pin.sym} 620 4825 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 620 4795 0 1 {name=l203 lab=run_l}
C {lab_pin.sym} 620 4855 0 1 {name=l204 lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4825 0 0 {name=MLRUNAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4825 0 0 {name=l205 lab=run_l}
C {lab_pin.sym} 920 4825 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 920 4795 0 1 {name=l207 lab=run_lb}
C {lab_pin.sym} 920 4855 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4825 0 0 {name=MLRUNAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4825 0 0 {name=l209 lab=run_l}
C {lab_pin.sym} 1220 4825 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1220 4795 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 4855 0 1 {name=l212 lab=run_lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4825 0 0 {name=MLRUNKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4825 0 0 {name=l213 lab=run_lb}
C {lab_pin.sym} 1520 4825 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1520 4795 0 1 {name=l215 lab=run_l}
C {lab_pin.sym} 1520 4855 0 1 {name=l216 lab=vss}
T {weak keeper, long channel, so that the input overrides it} 1460 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4825 0 0 {name=MLRUNKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 4825 0 0 {name=l217 lab=run_lb}
C {lab_pin.sym} 1820 4825 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1820 4795 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1820 4855 0 1 {name=l220 lab=run_l}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5065 0 0 {name=MLRAMP1IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5065 0 0 {name=l221 lab=p2}
C {lab_pin.sym} 320 5065 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 320 5035 0 1 {name=l223 lab=ramp1}
C {lab_pin.sym} 320 5095 0 1 {name=l224 lab=ramp1_l}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5065 0 0 {name=MLRAMP1IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5065 0 0 {name=l225 lab=p2b}
C {lab_pin.sym} 620 5065 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 620 5035 0 1 {name=l227 lab=ramp1_l}
C {lab_pin.sym} 620 5095 0 1 {name=l228 lab=ramp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5065 0 0 {name=MLRAMP1AN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 5065 0 0 {name=l229 lab=ramp1_l}
C {lab_pin.sym} 920 5065 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 920 5035 0 1 {name=l231 lab=ramp1_lb}
C {lab_pin.sym} 920 5095 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5065 0 0 {name=MLRAMP1AP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 5065 0 0 {name=l233 lab=ramp1_l}
C {lab_pin.sym} 1220 5065 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1220 5035 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1220 5095 0 1 {name=l236 lab=ramp1_lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5065 0 0 {name=MLRAMP1KN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 5065 0 0 {name=l237 lab=ramp1_lb}
C {lab_pin.sym} 1520 5065 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1520 5035 0 1 {name=l239 lab=ramp1_l}
C {lab_pin.sym} 1520 5095 0 1 {name=l240 lab=vss}
T {weak keeper} 1460 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5065 0 0 {name=MLRAMP1KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5065 0 0 {name=l241 lab=ramp1_lb}
C {lab_pin.sym} 1820 5065 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1820 5035 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1820 5095 0 1 {name=l244 lab=ramp1_l}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5305 0 0 {name=MLRAMP2IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5305 0 0 {name=l245 lab=p2}
C {lab_pin.sym} 320 5305 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 320 5275 0 1 {name=l247 lab=ramp2}
C {lab_pin.sym} 320 5335 0 1 {name=l248 lab=ramp2_l}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5305 0 0 {name=MLRAMP2IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5305 0 0 {name=l249 lab=p2b}
C {lab_pin.sym} 620 5305 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 620 5275 0 1 {name=l251 lab=ramp2_l}
C {lab_pin.sym} 620 5335 0 1 {name=l252 lab=ramp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5305 0 0 {name=MLRAMP2AN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 5305 0 0 {name=l253 lab=ramp2_l}
C {lab_pin.sym} 920 5305 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 920 5275 0 1 {name=l255 lab=ramp2_lb}
C {lab_pin.sym} 920 5335 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5305 0 0 {name=MLRAMP2AP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 5305 0 0 {name=l257 lab=ramp2_l}
C {lab_pin.sym} 1220 5305 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 1220 5275 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1220 5335 0 1 {name=l260 lab=ramp2_lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5305 0 0 {name=MLRAMP2KN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 5305 0 0 {name=l261 lab=ramp2_lb}
C {lab_pin.sym} 1520 5305 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1520 5275 0 1 {name=l263 lab=ramp2_l}
C {lab_pin.sym} 1520 5335 0 1 {name=l264 lab=vss}
T {weak keeper} 1460 5350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5305 0 0 {name=MLRAMP2KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5305 0 0 {name=l265 lab=ramp2_lb}
C {lab_pin.sym} 1820 5305 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 1820 5275 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1820 5335 0 1 {name=l268 lab=ramp2_l}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5545 0 0 {name=MLRAMP3IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5545 0 0 {name=l269 lab=p2}
C {lab_pin.sym} 320 5545 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 320 5515 0 1 {name=l271 lab=ramp3}
C {lab_pin.sym} 320 5575 0 1 {name=l272 lab=ramp3_l}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5545 0 0 {name=MLRAMP3IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5545 0 0 {name=l273 lab=p2b}
C {lab_pin.sym} 620 5545 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 620 5515 0 1 {name=l275 lab=ramp3_l}
C {lab_pin.sym} 620 5575 0 1 {name=l276 lab=ramp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5545 0 0 {name=MLRAMP3AN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 5545 0 0 {name=l277 lab=ramp3_l}
C {lab_pin.sym} 920 5545 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 920 5515 0 1 {name=l279 lab=ramp3_lb}
C {lab_pin.sym} 920 5575 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5545 0 0 {name=MLRAMP3AP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 5545 0 0 {name=l281 lab=ramp3_l}
C {lab_pin.sym} 1220 5545 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 1220 5515 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1220 5575 0 1 {name=l284 lab=ramp3_lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5545 0 0 {name=MLRAMP3KN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 5545 0 0 {name=l285 lab=ramp3_lb}
C {lab_pin.sym} 1520 5545 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1520 5515 0 1 {name=l287 lab=ramp3_l}
C {lab_pin.sym} 1520 5575 0 1 {name=l288 lab=vss}
T {weak keeper} 1460 5590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5545 0 0 {name=MLRAMP3KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5545 0 0 {name=l289 lab=ramp3_lb}
C {lab_pin.sym} 1820 5545 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 1820 5515 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1820 5575 0 1 {name=l292 lab=ramp3_l}
T {OTA1 reset: phase 2, or always while the search leaves OTA1 idle} 240 5845 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5940 0 0 {name=MR1N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5940 0 0 {name=l293 lab=bn}
C {lab_pin.sym} 320 5940 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 320 5910 0 1 {name=l295 lab=rx1}
C {lab_pin.sym} 320 5970 0 1 {name=l296 lab=r1_m}
T {phase 2 or idle: rx is high unless bn is high and OTA1 runs or ramps} 260 5985 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5940 0 0 {name=MR1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5940 0 0 {name=l297 lab=run_l}
C {lab_pin.sym} 620 5940 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 620 5910 0 1 {name=l299 lab=r1_m}
C {lab_pin.sym} 620 5970 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5940 0 0 {name=MR1N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 5940 0 0 {name=l301 lab=ramp1_l}
C {lab_pin.sym} 920 5940 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 920 5910 0 1 {name=l303 lab=r1_m}
C {lab_pin.sym} 920 5970 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5940 0 0 {name=MR1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 5940 0 0 {name=l305 lab=bn}
C {lab_pin.sym} 1220 5940 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 1220 5910 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1220 5970 0 1 {name=l308 lab=rx1}
T {one device on the critical phase-2 edge} 1160 5985 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5940 0 0 {name=MR1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 5940 0 0 {name=l309 lab=run_l}
C {lab_pin.sym} 1520 5940 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 1520 5910 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1520 5970 0 1 {name=l312 lab=rp1_m}
T {static while the filter runs} 1460 5985 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5940 0 0 {name=MR1P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5940 0 0 {name=l313 lab=ramp1_l}
C {lab_pin.sym} 1820 5940 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1820 5910 0 1 {name=l315 lab=rp1_m}
C {lab_pin.sym} 1820 5970 0 1 {name=l316 lab=rx1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6180 0 0 {name=MRS1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6180 0 0 {name=l317 lab=rx1}
C {lab_pin.sym} 320 6180 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 320 6150 0 1 {name=l319 lab=rx1_n}
C {lab_pin.sym} 320 6210 0 1 {name=l320 lab=vss}
T {larger than in the phase drivers, matched to the slower gate edge} 260 6225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6180 0 0 {name=MRS1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 6180 0 0 {name=l321 lab=rx1}
C {lab_pin.sym} 620 6180 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 620 6150 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 620 6210 0 1 {name=l324 lab=rx1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6180 0 0 {name=MRT1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 6180 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 920 6180 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 920 6150 0 1 {name=l327 lab=rx1}
C {lab_pin.sym} 920 6210 0 1 {name=l328 lab=rx1_t}
T {always-on pass gate} 860 6225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6180 0 0 {name=MRT1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 6180 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 1220 6180 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1220 6150 0 1 {name=l331 lab=rx1}
C {lab_pin.sym} 1220 6210 0 1 {name=l332 lab=rx1_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6180 0 0 {name=MRD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 6180 0 0 {name=l333 lab=rx1_n}
C {lab_pin.sym} 1520 6180 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1520 6150 0 1 {name=l335 lab=r1}
C {lab_pin.sym} 1520 6210 0 1 {name=l336 lab=vss}
T {one reset switch} 1460 6225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6180 0 0 {name=MRD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 6180 0 0 {name=l337 lab=rx1_n}
C {lab_pin.sym} 1820 6180 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 1820 6150 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1820 6210 0 1 {name=l340 lab=r1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6420 0 0 {name=MRB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6420 0 0 {name=l341 lab=rx1_t}
C {lab_pin.sym} 320 6420 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 320 6390 0 1 {name=l343 lab=r1b}
C {lab_pin.sym} 320 6450 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6420 0 0 {name=MRB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 6420 0 0 {name=l345 lab=rx1_t}
C {lab_pin.sym} 620 6420 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 620 6390 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 620 6450 0 1 {name=l348 lab=r1b}
T {OTA1 virtual-ground short: phase 1 while OTA1 ramps (the search raises ramp only with run low)} 240 6720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6815 0 0 {name=MS1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6815 0 0 {name=l349 lab=a1}
C {lab_pin.sym} 320 6815 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 320 6785 0 1 {name=l351 lab=s1b}
C {lab_pin.sym} 320 6845 0 1 {name=l352 lab=s1_m}
T {stacked NMOS at 2x} 260 6860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6815 0 0 {name=MS1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 6815 0 0 {name=l353 lab=ramp1_l}
C {lab_pin.sym} 620 6815 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 620 6785 0 1 {name=l355 lab=s1_m}
C {lab_pin.sym} 620 6845 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 6815 0 0 {name=MS1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 6815 0 0 {name=l357 lab=a1}
C {lab_pin.sym} 920 6815 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 920 6785 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 920 6845 0 1 {name=l360 lab=s1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6815 0 0 {name=MS1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 6815 0 0 {name=l361 lab=ramp1_l}
C {lab_pin.sym} 1220 6815 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 1220 6785 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1220 6845 0 1 {name=l364 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6815 0 0 {name=MSD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 6815 0 0 {name=l365 lab=s1b}
C {lab_pin.sym} 1520 6815 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1520 6785 0 1 {name=l367 lab=s1}
C {lab_pin.sym} 1520 6845 0 1 {name=l368 lab=vss}
T {one short switch, edges not critical} 1460 6860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6815 0 0 {name=MSD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 6815 0 0 {name=l369 lab=s1b}
C {lab_pin.sym} 1820 6815 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} 1820 6785 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1820 6845 0 1 {name=l372 lab=s1}
T {OTA2 reset: phase 2, or always while the search leaves OTA2 idle} 240 7115 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7210 0 0 {name=MR2N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7210 0 0 {name=l373 lab=bn}
C {lab_pin.sym} 320 7210 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 320 7180 0 1 {name=l375 lab=rx2}
C {lab_pin.sym} 320 7240 0 1 {name=l376 lab=r2_m}
T {phase 2 or idle: rx is high unless bn is high and OTA2 runs or ramps} 260 7255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 7210 0 0 {name=MR2N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 7210 0 0 {name=l377 lab=run_l}
C {lab_pin.sym} 620 7210 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 620 7180 0 1 {name=l379 lab=r2_m}
C {lab_pin.sym} 620 7240 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 7210 0 0 {name=MR2N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 7210 0 0 {name=l381 lab=ramp2_l}
C {lab_pin.sym} 920 7210 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 920 7180 0 1 {name=l383 lab=r2_m}
C {lab_pin.sym} 920 7240 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7210 0 0 {name=MR2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 7210 0 0 {name=l385 lab=bn}
C {lab_pin.sym} 1220 7210 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 1220 7180 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1220 7240 0 1 {name=l388 lab=rx2}
T {one device on the critical phase-2 edge} 1160 7255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 7210 0 0 {name=MR2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 7210 0 0 {name=l389 lab=run_l}
C {lab_pin.sym} 1520 7210 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 1520 7180 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1520 7240 0 1 {name=l392 lab=rp2_m}
T {static while the filter runs} 1460 7255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7210 0 0 {name=MR2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 7210 0 0 {name=l393 lab=ramp2_l}
C {lab_pin.sym} 1820 7210 0 1 {name=l394 lab=vdd}
C {lab_pin.sym} 1820 7180 0 1 {name=l395 lab=rp2_m}
C {lab_pin.sym} 1820 7240 0 1 {name=l396 lab=rx2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7450 0 0 {name=MRS2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7450 0 0 {name=l397 lab=rx2}
C {lab_pin.sym} 320 7450 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 320 7420 0 1 {name=l399 lab=rx2_n}
C {lab_pin.sym} 320 7480 0 1 {name=l400 lab=vss}
T {larger than in the phase drivers, matched to the slower gate edge} 260 7495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7450 0 0 {name=MRS2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 7450 0 0 {name=l401 lab=rx2}
C {lab_pin.sym} 620 7450 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 620 7420 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 620 7480 0 1 {name=l404 lab=rx2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 7450 0 0 {name=MRT2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 7450 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 920 7450 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 920 7420 0 1 {name=l407 lab=rx2}
C {lab_pin.sym} 920 7480 0 1 {name=l408 lab=rx2_t}
T {always-on pass gate} 860 7495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7450 0 0 {name=MRT2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 7450 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1220 7450 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 1220 7420 0 1 {name=l411 lab=rx2}
C {lab_pin.sym} 1220 7480 0 1 {name=l412 lab=rx2_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 7450 0 0 {name=MRD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 7450 0 0 {name=l413 lab=rx2_n}
C {lab_pin.sym} 1520 7450 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 1520 7420 0 1 {name=l415 lab=r2}
C {lab_pin.sym} 1520 7480 0 1 {name=l416 lab=vss}
T {one reset switch} 1460 7495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7450 0 0 {name=MRD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 7450 0 0 {name=l417 lab=rx2_n}
C {lab_pin.sym} 1820 7450 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 1820 7420 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1820 7480 0 1 {name=l420 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7690 0 0 {name=MRB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7690 0 0 {name=l421 lab=rx2_t}
C {lab_pin.sym} 320 7690 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 320 7660 0 1 {name=l423 lab=r2b}
C {lab_pin.sym} 320 7720 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7690 0 0 {name=MRB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 7690 0 0 {name=l425 lab=rx2_t}
C {lab_pin.sym} 620 7690 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 620 7660 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 620 7720 0 1 {name=l428 lab=r2b}
T {OTA2 virtual-ground short: phase 1 while OTA2 ramps (the search raises ramp only with run low)} 240 7990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8085 0 0 {name=MS2N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8085 0 0 {name=l429 lab=a1}
C {lab_pin.sym} 320 8085 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 320 8055 0 1 {name=l431 lab=s2b}
C {lab_pin.sym} 320 8115 0 1 {name=l432 lab=s2_m}
T {stacked NMOS at 2x} 260 8130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 8085 0 0 {name=MS2N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 8085 0 0 {name=l433 lab=ramp2_l}
C {lab_pin.sym} 620 8085 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 620 8055 0 1 {name=l435 lab=s2_m}
C {lab_pin.sym} 620 8115 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 8085 0 0 {name=MS2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 8085 0 0 {name=l437 lab=a1}
C {lab_pin.sym} 920 8085 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 920 8055 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 920 8115 0 1 {name=l440 lab=s2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 8085 0 0 {name=MS2P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 8085 0 0 {name=l441 lab=ramp2_l}
C {lab_pin.sym} 1220 8085 0 1 {name=l442 lab=vdd}
C {lab_pin.sym} 1220 8055 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 1220 8115 0 1 {name=l444 lab=s2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 8085 0 0 {name=MSD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 8085 0 0 {name=l445 lab=s2b}
C {lab_pin.sym} 1520 8085 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 1520 8055 0 1 {name=l447 lab=s2}
C {lab_pin.sym} 1520 8115 0 1 {name=l448 lab=vss}
T {one short switch, edges not critical} 1460 8130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 8085 0 0 {name=MSD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 8085 0 0 {name=l449 lab=s2b}
C {lab_pin.sym} 1820 8085 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 1820 8055 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 1820 8115 0 1 {name=l452 lab=s2}
T {OTA3 reset: phase 2, or always while the search leaves OTA3 idle} 240 8385 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8480 0 0 {name=MR3N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8480 0 0 {name=l453 lab=bn}
C {lab_pin.sym} 320 8480 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 320 8450 0 1 {name=l455 lab=rx3}
C {lab_pin.sym} 320 8510 0 1 {name=l456 lab=r3_m}
T {phase 2 or idle: rx is high unless bn is high and OTA3 runs or ramps} 260 8525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 8480 0 0 {name=MR3N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 8480 0 0 {name=l457 lab=run_l}
C {lab_pin.sym} 620 8480 0 1 {name=l458 lab=vss}
C {lab_pin.sym} 620 8450 0 1 {name=l459 lab=r3_m}
C {lab_pin.sym} 620 8510 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 8480 0 0 {name=MR3N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 8480 0 0 {name=l461 lab=ramp3_l}
C {lab_pin.sym} 920 8480 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 920 8450 0 1 {name=l463 lab=r3_m}
C {lab_pin.sym} 920 8510 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 8480 0 0 {name=MR3P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 8480 0 0 {name=l465 lab=bn}
C {lab_pin.sym} 1220 8480 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 1220 8450 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 1220 8510 0 1 {name=l468 lab=rx3}
T {one device on the critical phase-2 edge} 1160 8525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 8480 0 0 {name=MR3P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 8480 0 0 {name=l469 lab=run_l}
C {lab_pin.sym} 1520 8480 0 1 {name=l470 lab=vdd}
C {lab_pin.sym} 1520 8450 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 1520 8510 0 1 {name=l472 lab=rp3_m}
T {static while the filter runs} 1460 8525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 8480 0 0 {name=MR3P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 8480 0 0 {name=l473 lab=ramp3_l}
C {lab_pin.sym} 1820 8480 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 1820 8450 0 1 {name=l475 lab=rp3_m}
C {lab_pin.sym} 1820 8510 0 1 {name=l476 lab=rx3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8720 0 0 {name=MRS3N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8720 0 0 {name=l477 lab=rx3}
C {lab_pin.sym} 320 8720 0 1 {name=l478 lab=vss}
C {lab_pin.sym} 320 8690 0 1 {name=l479 lab=rx3_n}
C {lab_pin.sym} 320 8750 0 1 {name=l480 lab=vss}
T {larger than in the phase drivers, matched to the slower gate edge} 260 8765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8720 0 0 {name=MRS3P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 8720 0 0 {name=l481 lab=rx3}
C {lab_pin.sym} 620 8720 0 1 {name=l482 lab=vdd}
C {lab_pin.sym} 620 8690 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 620 8750 0 1 {name=l484 lab=rx3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 8720 0 0 {name=MRT3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 8720 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} 920 8720 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 920 8690 0 1 {name=l487 lab=rx3}
C {lab_pin.sym} 920 8750 0 1 {name=l488 lab=rx3_t}
T {always-on pass gate} 860 8765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 8720 0 0 {name=MRT3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 8720 0 0 {name=l489 lab=vss}
C {lab_pin.sym} 1220 8720 0 1 {name=l490 lab=vdd}
C {lab_pin.sym} 1220 8690 0 1 {name=l491 lab=rx3}
C {lab_pin.sym} 1220 8750 0 1 {name=l492 lab=rx3_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 8720 0 0 {name=MRD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 8720 0 0 {name=l493 lab=rx3_n}
C {lab_pin.sym} 1520 8720 0 1 {name=l494 lab=vss}
C {lab_pin.sym} 1520 8690 0 1 {name=l495 lab=r3}
C {lab_pin.sym} 1520 8750 0 1 {name=l496 lab=vss}
T {one reset switch} 1460 8765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 8720 0 0 {name=MRD3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 8720 0 0 {name=l497 lab=rx3_n}
C {lab_pin.sym} 1820 8720 0 1 {name=l498 lab=vdd}
C {lab_pin.sym} 1820 8690 0 1 {name=l499 lab=vdd}
C {lab_pin.sym} 1820 8750 0 1 {name=l500 lab=r3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 8960 0 0 {name=MRB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 8960 0 0 {name=l501 lab=rx3_t}
C {lab_pin.sym} 320 8960 0 1 {name=l502 lab=vss}
C {lab_pin.sym} 320 8930 0 1 {name=l503 lab=r3b}
C {lab_pin.sym} 320 8990 0 1 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8960 0 0 {name=MRB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 8960 0 0 {name=l505 lab=rx3_t}
C {lab_pin.sym} 620 8960 0 1 {name=l506 lab=vdd}
C {lab_pin.sym} 620 8930 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 620 8990 0 1 {name=l508 lab=r3b}
T {OTA3 virtual-ground short: phase 1 while OTA3 ramps (the search raises ramp only with run low)} 240 9260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9355 0 0 {name=MS3N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9355 0 0 {name=l509 lab=a1}
C {lab_pin.sym} 320 9355 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 320 9325 0 1 {name=l511 lab=s3b}
C {lab_pin.sym} 320 9385 0 1 {name=l512 lab=s3_m}
T {stacked NMOS at 2x} 260 9400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 9355 0 0 {name=MS3N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 9355 0 0 {name=l513 lab=ramp3_l}
C {lab_pin.sym} 620 9355 0 1 {name=l514 lab=vss}
C {lab_pin.sym} 620 9325 0 1 {name=l515 lab=s3_m}
C {lab_pin.sym} 620 9385 0 1 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 9355 0 0 {name=MS3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 9355 0 0 {name=l517 lab=a1}
C {lab_pin.sym} 920 9355 0 1 {name=l518 lab=vdd}
C {lab_pin.sym} 920 9325 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 920 9385 0 1 {name=l520 lab=s3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 9355 0 0 {name=MS3P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 9355 0 0 {name=l521 lab=ramp3_l}
C {lab_pin.sym} 1220 9355 0 1 {name=l522 lab=vdd}
C {lab_pin.sym} 1220 9325 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 1220 9385 0 1 {name=l524 lab=s3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 9355 0 0 {name=MSD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 9355 0 0 {name=l525 lab=s3b}
C {lab_pin.sym} 1520 9355 0 1 {name=l526 lab=vss}
C {lab_pin.sym} 1520 9325 0 1 {name=l527 lab=s3}
C {lab_pin.sym} 1520 9385 0 1 {name=l528 lab=vss}
T {one short switch, edges not critical} 1460 9400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 9355 0 0 {name=MSD3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 9355 0 0 {name=l529 lab=s3b}
C {lab_pin.sym} 1820 9355 0 1 {name=l530 lab=vdd}
C {lab_pin.sym} 1820 9325 0 1 {name=l531 lab=vdd}
C {lab_pin.sym} 1820 9385 0 1 {name=l532 lab=s3}
T {Comparator strobe: held high (static decision) while the filter runs, low in phase 1 of the search} 240 9655 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 9750 0 0 {name=MST1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 9750 0 0 {name=l533 lab=a}
C {lab_pin.sym} 320 9750 0 1 {name=l534 lab=vss}
C {lab_pin.sym} 320 9720 0 1 {name=l535 lab=strobe}
C {lab_pin.sym} 320 9780 0 1 {name=l536 lab=st_m}
T {drives the comparator tail and precharge gates directly} 260 9795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 9750 0 0 {name=MST2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 9750 0 0 {name=l537 lab=run_lb}
C {lab_pin.sym} 620 9750 0 1 {name=l538 lab=vss}
C {lab_pin.sym} 620 9720 0 1 {name=l539 lab=st_m}
C {lab_pin.sym} 620 9780 0 1 {name=l540 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 9750 0 0 {name=MST1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 9750 0 0 {name=l541 lab=a}
C {lab_pin.sym} 920 9750 0 1 {name=l542 lab=vdd}
C {lab_pin.sym} 920 9720 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 920 9780 0 1 {name=l544 lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 9750 0 0 {name=MST2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 9750 0 0 {name=l545 lab=run_lb}
C {lab_pin.sym} 1220 9750 0 1 {name=l546 lab=vdd}
C {lab_pin.sym} 1220 9720 0 1 {name=l547 lab=vdd}
C {lab_pin.sym} 1220 9780 0 1 {name=l548 lab=strobe}
