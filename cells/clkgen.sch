v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator with search controls} -100 -300 0 0 0.6 0.6 {}
T {Edge delays: clk delayed at its falling edge (advanced), then by both gaps (delayed)} -100 -150 0 0 0.4 0.4 {}
C {ipin.sym} 20 160 0 0 {name=p1 lab=clk}
N 20 160 140 160 {}
N 140 0 140 160 {}
N 140 160 140 320 {}
N 140 0 180 0 {}
N 140 320 180 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MADVS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
T {switch at the rail} 270 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MADVL l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l4 lab=vdd}
T {static gate: its channel RC sets the 2 to 3 ns advance} 270 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MADVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l6 lab=vss}
T {rising clk ends the advance at once} 270 300 0 0 0.15 0.15 {}
N 220 30 220 130 {}
N 220 190 220 280 {}
N 220 280 220 290 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MADVRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l8 lab=vdd}
T {restores a sharp edge} 790 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MADVRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 740 360 0 1 {name=l10 lab=vss}
N 700 200 700 280 {}
N 700 280 700 360 {}
N 740 230 740 280 {}
N 740 280 740 330 {}
N 220 280 700 280 {}
N 740 280 1100 280 {}
N 1100 0 1100 280 {}
N 1100 280 1100 480 {}
N 1100 480 1100 560 {}
C {lab_pin.sym} 1100 560 0 1 {name=l11 lab=advanced}
N 1100 0 1140 0 {}
N 1100 480 1140 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MGAPSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l13 lab=vdd}
T {switch at the rail} 1230 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 160 0 0 {name=MGAPLP l=5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 160 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 160 0 1 {name=l15 lab=vdd}
T {static gate: sets the gap after phase 1} 1230 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=MGAPLN l=12.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 320 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1180 320 0 1 {name=l17 lab=vss}
T {static gate: sets the gap after phase 2} 1230 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 480 0 0 {name=MGAPSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 510 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1180 480 0 1 {name=l19 lab=vss}
T {switch at the rail} 1230 460 0 0 0.15 0.15 {}
N 1180 30 1180 130 {}
N 1180 190 1180 240 {}
N 1180 240 1180 290 {}
N 1180 350 1180 450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 160 0 0 {name=MGAPRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1700 160 0 1 {name=l21 lab=vdd}
T {restores a sharp edge} 1750 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MGAPRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l23 lab=vss}
N 1660 160 1660 240 {}
N 1660 240 1660 320 {}
N 1700 190 1700 240 {}
N 1700 240 1700 290 {}
N 1180 240 1660 240 {}
N 1700 240 1860 240 {}
C {lab_pin.sym} 1860 240 0 1 {name=l24 lab=delayed}
T {Phase gates: pa is clk and delayed, p1 advanced and delayed, phase 2 neither} -100 850 0 0 0.4 0.4 {}
T {pa is also held off by any short line (s1b to s3b low), p1 by run_l low} -100 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPLCLK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 220 970 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l27 lab=vdd}
T {wide: pa leaves on falling clk} 270 980 0 0 0.15 0.15 {}
N 220 1030 220 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MPLDELAYED l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1000 0 0 {name=l28 lab=delayed}
C {lab_pin.sym} 640 970 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 640 1000 0 1 {name=l30 lab=vdd}
T {as wide, for the end of phase 2} 690 980 0 0 0.15 0.15 {}
N 640 1030 640 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPLS1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l31 lab=s1b}
C {lab_pin.sym} 1060 970 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l33 lab=vdd}
T {held inputs, minimum} 1110 980 0 0 0.15 0.15 {}
N 1060 1030 1060 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MPLS2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1000 0 0 {name=l34 lab=s2b}
C {lab_pin.sym} 1480 970 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1480 1000 0 1 {name=l36 lab=vdd}
N 1480 1030 1480 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1000 0 0 {name=MPLS3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1000 0 0 {name=l37 lab=s3b}
C {lab_pin.sym} 1900 970 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1900 1000 0 1 {name=l39 lab=vdd}
N 1900 1030 1900 1080 {}
N 220 1080 640 1080 {}
N 640 1080 1060 1080 {}
N 1060 1080 1480 1080 {}
N 1480 1080 1900 1080 {}
N 1900 1080 2320 1080 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1160 0 0 {name=MNLS1B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1160 0 0 {name=l40 lab=s1b}
C {lab_pin.sym} 2320 1160 0 1 {name=l41 lab=vss}
T {short gates next to the output keep a held pa free of charge sharing} 2370 1140 0 0 0.15 0.15 {}
N 2320 1080 2320 1130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1320 0 0 {name=MNLS2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1320 0 0 {name=l42 lab=s2b}
C {lab_pin.sym} 2320 1320 0 1 {name=l43 lab=vss}
N 2320 1190 2320 1290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1480 0 0 {name=MNLS3B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1480 0 0 {name=l44 lab=s3b}
C {lab_pin.sym} 2320 1480 0 1 {name=l45 lab=vss}
N 2320 1350 2320 1450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1640 0 0 {name=MNLDELAYED l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1640 0 0 {name=l46 lab=delayed}
C {lab_pin.sym} 2320 1640 0 1 {name=l47 lab=vss}
N 2320 1510 2320 1610 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MNLCLK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1800 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 2320 1830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2320 1800 0 1 {name=l50 lab=vss}
T {five in series at 1.2 um for the start of phase 1} 2370 1780 0 0 0.15 0.15 {}
N 2320 1670 2320 1770 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPIADVANCED l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=l51 lab=advanced}
C {lab_pin.sym} 220 1970 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=l53 lab=vdd}
T {wide: p1 leaves on falling advanced} 270 1980 0 0 0.15 0.15 {}
N 220 2030 220 2080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2000 0 0 {name=MPIDELAYED l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2000 0 0 {name=l54 lab=delayed}
C {lab_pin.sym} 640 1970 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 2000 0 1 {name=l56 lab=vdd}
T {as wide} 690 1980 0 0 0.15 0.15 {}
N 640 2030 640 2080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MPIRUNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2000 0 0 {name=l57 lab=run_l}
C {lab_pin.sym} 1060 1970 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1060 2000 0 1 {name=l59 lab=vdd}
T {held input, minimum} 1110 1980 0 0 0.15 0.15 {}
N 1060 2030 1060 2080 {}
N 220 2080 640 2080 {}
N 640 2080 1060 2080 {}
N 1060 2080 2320 2080 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2160 0 0 {name=MNIRUNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2160 0 0 {name=l60 lab=run_l}
C {lab_pin.sym} 2320 2160 0 1 {name=l61 lab=vss}
T {run_l next to the output keeps a held p1 free of charge sharing} 2370 2140 0 0 0.15 0.15 {}
N 2320 2080 2320 2130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2320 0 0 {name=MNIDELAYED l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2320 0 0 {name=l62 lab=delayed}
C {lab_pin.sym} 2320 2320 0 1 {name=l63 lab=vss}
N 2320 2190 2320 2290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2480 0 0 {name=MNIADVANCED l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2480 0 0 {name=l64 lab=advanced}
C {lab_pin.sym} 2320 2510 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2320 2480 0 1 {name=l66 lab=vss}
T {three in series at 1 um for the start of phase 1} 2370 2460 0 0 0.15 0.15 {}
N 2320 2350 2320 2450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=MP2CLK l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2800 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 1060 2770 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1060 2800 0 1 {name=l69 lab=vdd}
T {stacked PMOS at 4x for the rising edge} 1110 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2960 0 0 {name=MP2DEL l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2960 0 0 {name=l70 lab=delayed}
C {lab_pin.sym} 1060 2960 0 1 {name=l71 lab=vdd}
T {delayed next to the output: phase 2 starts on it} 1110 2940 0 0 0.15 0.15 {}
N 1060 2830 1060 2930 {}
N 1060 2990 1060 3040 {}
N 1060 3040 2320 3040 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3120 0 0 {name=MN2CLK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3120 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1060 3150 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1060 3120 0 1 {name=l74 lab=vss}
T {rising clk ends phase 2 at once} 1110 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3120 0 0 {name=MN2DEL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 3120 0 0 {name=l75 lab=delayed}
C {lab_pin.sym} 2320 3150 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2320 3120 0 1 {name=l77 lab=vss}
T {a quarter of the stacked PMOS} 2370 3100 0 0 0.15 0.15 {}
N 1060 3040 1060 3090 {}
N 2320 3040 2320 3090 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MSTPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3600 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 220 3570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 220 3600 0 1 {name=l80 lab=vdd}
T {held high while running} 270 3580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3600 0 0 {name=MSTPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 3600 0 0 {name=l81 lab=run_lb}
C {lab_pin.sym} 640 3570 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 640 3600 0 1 {name=l83 lab=vdd}
T {as the old strobe gate} 690 3580 0 0 0.15 0.15 {}
N 220 3630 220 3680 {}
N 640 3630 640 3680 {}
N 220 3680 640 3680 {}
N 640 3680 2320 3680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3760 0 0 {name=MSTNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 3760 0 0 {name=l84 lab=clk}
C {lab_pin.sym} 2320 3760 0 1 {name=l85 lab=vss}
T {low, so precharged, through phase 1 of the search} 2370 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3920 0 0 {name=MSTNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 3920 0 0 {name=l86 lab=run_lb}
C {lab_pin.sym} 2320 3950 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2320 3920 0 1 {name=l88 lab=vss}
T {static while running or searching} 2370 3900 0 0 0.15 0.15 {}
N 2320 3680 2320 3730 {}
N 2320 3790 2320 3890 {}
N 2320 3680 2700 3680 {}
C {opin.sym} 2700 3680 0 0 {name=p2 lab=strobe}
T {Phase drivers: each pair from one node, through a small inverter or an always-on pass gate} 2900 850 0 0 0.4 0.4 {}
N 2320 1080 3000 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1000 0 0 {name=MPAIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3140 1000 0 1 {name=l90 lab=vdd}
T {sized with the pass gate so that the pair stays within 50 ps} 3190 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1160 0 0 {name=MPAIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1190 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3140 1160 0 1 {name=l92 lab=vss}
N 3100 1000 3100 1080 {}
N 3100 1080 3100 1160 {}
N 3140 1030 3140 1080 {}
N 3140 1080 3140 1130 {}
N 3000 1080 3100 1080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 1000 0 0 {name=MPAOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3580 1000 0 1 {name=l94 lab=vdd}
T {drives five small and one full gate, about 90 fF} 3630 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1160 0 0 {name=MPAON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1190 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3580 1160 0 1 {name=l96 lab=vss}
N 3540 1000 3540 1080 {}
N 3540 1080 3540 1160 {}
N 3580 1030 3580 1080 {}
N 3580 1080 3580 1130 {}
N 3140 1080 3540 1080 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1440 0 0 {name=MPATN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 1440 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3080 1440 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1440 0 0 {name=MPATP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 1440 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3280 1440 0 1 {name=l100 lab=vdd}
T {always on: its delay matches the small inverter} 3020 1520 0 0 0.15 0.15 {}
N 3080 1410 3080 1380 {}
N 3080 1380 3280 1380 {}
N 3280 1380 3280 1410 {}
N 3080 1470 3080 1500 {}
N 3080 1500 3280 1500 {}
N 3280 1500 3280 1470 {}
N 3000 1080 3000 1380 {}
N 3000 1380 3080 1380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 1420 0 0 {name=MPAQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1390 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3580 1420 0 1 {name=l102 lab=vdd}
T {equal to its twin above} 3630 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1580 0 0 {name=MPAQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1610 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3580 1580 0 1 {name=l104 lab=vss}
N 3540 1420 3540 1500 {}
N 3540 1500 3540 1580 {}
N 3580 1450 3580 1500 {}
N 3580 1500 3580 1550 {}
N 3280 1500 3540 1500 {}
N 3580 1080 3720 1080 {}
N 3720 1080 3880 1080 {}
C {sg13g2_pr/cap_cpara.sym} 3720 1110 0 0 {name=CWPAB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3720 1140 0 1 {name=l105 lab=vss}
T {wire estimate} 3740 1130 0 0 0.15 0.15 {}
C {opin.sym} 3880 1080 0 0 {name=p3 lab=pab}
N 3580 1500 3720 1500 {}
N 3720 1500 3880 1500 {}
C {sg13g2_pr/cap_cpara.sym} 3720 1530 0 0 {name=CWPA model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3720 1560 0 1 {name=l106 lab=vss}
T {wire estimate} 3740 1550 0 0 0.15 0.15 {}
C {opin.sym} 3880 1500 0 0 {name=p4 lab=pa}
N 2320 2080 3000 2080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2000 0 0 {name=MP1IP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1970 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3140 2000 0 1 {name=l108 lab=vdd}
T {as for pa} 3190 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2160 0 0 {name=MP1IN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2190 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 3140 2160 0 1 {name=l110 lab=vss}
N 3100 2000 3100 2080 {}
N 3100 2080 3100 2160 {}
N 3140 2030 3140 2080 {}
N 3140 2080 3140 2130 {}
N 3000 2080 3100 2080 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 2000 0 0 {name=MP1OP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3580 2000 0 1 {name=l112 lab=vdd}
T {drives four full gates, as pa} 3630 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 2160 0 0 {name=MP1ON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2190 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3580 2160 0 1 {name=l114 lab=vss}
N 3540 2000 3540 2080 {}
N 3540 2080 3540 2160 {}
N 3580 2030 3580 2080 {}
N 3580 2080 3580 2130 {}
N 3140 2080 3540 2080 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 2440 0 0 {name=MP1TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 2440 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3080 2440 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2440 0 0 {name=MP1TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 2440 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3280 2440 0 1 {name=l118 lab=vdd}
T {as for pa} 3020 2520 0 0 0.15 0.15 {}
N 3080 2410 3080 2380 {}
N 3080 2380 3280 2380 {}
N 3280 2380 3280 2410 {}
N 3080 2470 3080 2500 {}
N 3080 2500 3280 2500 {}
N 3280 2500 3280 2470 {}
N 3000 2080 3000 2380 {}
N 3000 2380 3080 2380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 2420 0 0 {name=MP1QP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 2390 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3580 2420 0 1 {name=l120 lab=vdd}
T {equal to its twin above} 3630 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 2580 0 0 {name=MP1QN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2610 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3580 2580 0 1 {name=l122 lab=vss}
N 3540 2420 3540 2500 {}
N 3540 2500 3540 2580 {}
N 3580 2450 3580 2500 {}
N 3580 2500 3580 2550 {}
N 3280 2500 3540 2500 {}
N 3580 2080 3720 2080 {}
N 3720 2080 3880 2080 {}
C {sg13g2_pr/cap_cpara.sym} 3720 2110 0 0 {name=CWP1B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3720 2140 0 1 {name=l123 lab=vss}
T {wire estimate} 3740 2130 0 0 0.15 0.15 {}
C {opin.sym} 3880 2080 0 0 {name=p5 lab=p1b}
N 3580 2500 3720 2500 {}
N 3720 2500 3880 2500 {}
C {sg13g2_pr/cap_cpara.sym} 3720 2530 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3720 2560 0 1 {name=l124 lab=vss}
T {wire estimate} 3740 2550 0 0 0.15 0.15 {}
C {opin.sym} 3880 2500 0 0 {name=p6 lab=p1}
N 2320 3040 3000 3040 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2960 0 0 {name=MP2IP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 2930 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3140 2960 0 1 {name=l126 lab=vdd}
T {larger than for pa: it also clocks the four latches} 3190 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3120 0 0 {name=MP2IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3140 3120 0 1 {name=l128 lab=vss}
N 3100 2960 3100 3040 {}
N 3100 3040 3100 3120 {}
N 3140 2990 3140 3040 {}
N 3140 3040 3140 3090 {}
N 3000 3040 3100 3040 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 3400 0 0 {name=MP2TN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 3400 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3080 3400 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 3400 0 0 {name=MP2TP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 3400 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 3280 3400 0 1 {name=l132 lab=vdd}
T {always on, twice the pa pass gate} 3020 3480 0 0 0.15 0.15 {}
N 3080 3370 3080 3340 {}
N 3080 3340 3280 3340 {}
N 3280 3340 3280 3370 {}
N 3080 3430 3080 3460 {}
N 3080 3460 3280 3460 {}
N 3280 3460 3280 3430 {}
N 3000 3040 3000 3340 {}
N 3000 3340 3080 3340 {}
N 3140 3040 3200 3040 {}
N 3200 3040 3200 2900 {}
C {lab_pin.sym} 3200 2900 0 1 {name=l133 lab=phase2_n}
N 3280 3460 3340 3460 {}
N 3340 3460 3340 3560 {}
C {lab_pin.sym} 3340 3560 0 1 {name=l134 lab=phase2_pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 2880 0 0 {name=MP2PS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 2850 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3640 2880 0 1 {name=l136 lab=vdd}
T {drives two full gates and the three reset gates} 3690 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 2880 0 0 {name=MP2PR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2880 0 0 {name=l137 lab=run_l}
C {lab_pin.sym} 4060 2850 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 4060 2880 0 1 {name=l139 lab=vdd}
T {holds p2 on while run_l is low} 4110 2860 0 0 0.15 0.15 {}
N 3640 2910 3640 2960 {}
N 4060 2910 4060 2960 {}
N 3640 2960 4060 2960 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 3080 0 0 {name=MP2NR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 3080 0 0 {name=l140 lab=run_l}
C {lab_pin.sym} 4060 3080 0 1 {name=l141 lab=vss}
T {run_l next to p2: no charge sharing while held} 4110 3060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 3240 0 0 {name=MP2NS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 3270 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 4060 3240 0 1 {name=l143 lab=vss}
T {stacked NMOS at 2x} 4110 3220 0 0 0.15 0.15 {}
N 4060 2960 4060 3050 {}
N 4060 3110 4060 3210 {}
N 3200 3040 3560 3040 {}
N 3560 2880 3560 3040 {}
N 3560 3040 3560 3240 {}
N 3560 2880 3600 2880 {}
N 3560 3240 4020 3240 {}
N 4060 2960 4200 2960 {}
N 4200 2960 4360 2960 {}
C {sg13g2_pr/cap_cpara.sym} 4200 2990 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4200 3020 0 1 {name=l144 lab=vss}
T {wire estimate} 4220 3010 0 0 0.15 0.15 {}
C {opin.sym} 4360 2960 0 0 {name=p7 lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 3400 0 0 {name=MP2BPS l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 3370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 4060 3400 0 1 {name=l146 lab=vdd}
T {stacked PMOS at 3x} 4110 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 3560 0 0 {name=MP2BPR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 3560 0 0 {name=l147 lab=run_lb}
C {lab_pin.sym} 4060 3560 0 1 {name=l148 lab=vdd}
T {run_lb next to p2b: no charge sharing while held} 4110 3540 0 0 0.15 0.15 {}
N 4060 3430 4060 3530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 3760 0 0 {name=MP2BNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 3790 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3640 3760 0 1 {name=l150 lab=vss}
T {matches the NAND edges} 3690 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 3760 0 0 {name=MP2BNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 3760 0 0 {name=l151 lab=run_lb}
C {lab_pin.sym} 4060 3790 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 4060 3760 0 1 {name=l153 lab=vss}
T {holds p2b off while run_l is low} 4110 3740 0 0 0.15 0.15 {}
N 4060 3590 4060 3660 {}
N 4060 3660 4060 3730 {}
N 3640 3660 3640 3730 {}
N 3640 3660 4060 3660 {}
N 3340 3460 3560 3460 {}
N 3560 3400 3560 3460 {}
N 3560 3460 3560 3760 {}
N 3560 3760 3600 3760 {}
N 3560 3400 4020 3400 {}
N 4060 3660 4200 3660 {}
N 4200 3660 4360 3660 {}
C {sg13g2_pr/cap_cpara.sym} 4200 3690 0 0 {name=CWP2B model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4200 3720 0 1 {name=l154 lab=vss}
T {wire estimate} 4220 3710 0 0 0.15 0.15 {}
C {opin.sym} 4360 3660 0 0 {name=p8 lab=p2b}
T {Control latches: transparent in phase 2 only, so that every control moves in phase 2} -100 4350 0 0 0.4 0.4 {}
C {ipin.sym} 20 4500 0 0 {name=p9 lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4560 0 0 {name=MLRTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4560 0 0 {name=l155 lab=phase2_pass}
C {lab_pin.sym} 220 4560 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4560 0 0 {name=MLRTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4560 0 0 {name=l157 lab=phase2_n}
C {lab_pin.sym} 420 4560 0 1 {name=l158 lab=vdd}
T {input pass gate, from the logic's x2 inverter} 160 4640 0 0 0.15 0.15 {}
N 220 4530 220 4500 {}
N 220 4500 420 4500 {}
N 420 4500 420 4530 {}
N 220 4590 220 4620 {}
N 220 4620 420 4620 {}
N 420 4620 420 4590 {}
N 20 4500 220 4500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4540 0 0 {name=MLRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4510 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 920 4540 0 1 {name=l160 lab=vdd}
T {drives held gate inputs only} 970 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4700 0 0 {name=MLRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4730 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 920 4700 0 1 {name=l162 lab=vss}
N 880 4540 880 4620 {}
N 880 4620 880 4700 {}
N 920 4570 920 4620 {}
N 920 4620 920 4670 {}
N 420 4620 700 4620 {}
N 700 4620 880 4620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4860 0 0 {name=MLRKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4830 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 920 4860 0 1 {name=l164 lab=vdd}
T {weak keeper, long channel, so that the input overrides it} 970 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5020 0 0 {name=MLRKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5050 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 920 5020 0 1 {name=l166 lab=vss}
N 880 4860 880 4940 {}
N 880 4940 880 5020 {}
N 920 4890 920 4940 {}
N 920 4940 920 4990 {}
N 920 4620 1040 4620 {}
N 1040 4620 1040 5220 {}
N 1040 5220 840 5220 {}
N 840 5220 840 4940 {}
N 840 4940 880 4940 {}
N 920 4940 980 4940 {}
N 980 4940 980 4820 {}
N 980 4820 700 4820 {}
N 700 4820 700 4620 {}
N 1040 4620 1200 4620 {}
C {lab_pin.sym} 1200 4620 0 1 {name=l167 lab=run_lb}
N 700 4620 700 4500 {}
C {lab_pin.sym} 700 4500 0 1 {name=l168 lab=run_l}
T {Reset and short drivers: s and sb from one node as the phases; r and rb follow p2 and p2b unless s is on} -100 5350 0 0 0.4 0.4 {}
T {The columns of OTA 2 and OTA 3 repeat OTA 1 and its sizes} -100 5400 0 0 0.25 0.25 {}
T {OTA 1} 1400 4400 0 0 0.3 0.3 {}
C {ipin.sym} 1400 4500 0 0 {name=p10 lab=ramp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4560 0 0 {name=ML1TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4560 0 0 {name=l169 lab=phase2_pass}
C {lab_pin.sym} 1620 4560 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4560 0 0 {name=ML1TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 4560 0 0 {name=l171 lab=phase2_n}
C {lab_pin.sym} 1820 4560 0 1 {name=l172 lab=vdd}
T {twice the run latch gate, for a sharp edge into the driver} 1560 4640 0 0 0.15 0.15 {}
N 1620 4530 1620 4500 {}
N 1620 4500 1820 4500 {}
N 1820 4500 1820 4530 {}
N 1620 4590 1620 4620 {}
N 1620 4620 1820 4620 {}
N 1820 4620 1820 4590 {}
N 1400 4500 1400 4500 {}
N 1400 4500 1620 4500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 4800 0 0 {name=ML1KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 4800 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2220 4800 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4800 0 0 {name=ML1KP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 4800 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2420 4800 0 1 {name=l176 lab=vdd}
T {weak keeper from s, long channel, static gates} 2160 4880 0 0 0.15 0.15 {}
N 2220 4770 2220 4740 {}
N 2220 4740 2420 4740 {}
N 2420 4740 2420 4770 {}
N 2220 4830 2220 4860 {}
N 2220 4860 2420 4860 {}
N 2420 4860 2420 4830 {}
N 1820 4620 1900 4620 {}
N 1900 4620 1900 4740 {}
N 1900 4740 2220 4740 {}
N 1900 4740 1900 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 5520 0 0 {name=MS1IP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 5490 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2040 5520 0 1 {name=l178 lab=vdd}
T {small, matched to the pass gate} 2090 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 5680 0 0 {name=MS1IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 5710 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2040 5680 0 1 {name=l180 lab=vss}
N 2000 5520 2000 5600 {}
N 2000 5600 2000 5680 {}
N 2040 5550 2040 5600 {}
N 2040 5600 2040 5650 {}
N 1900 5600 2000 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 5520 0 0 {name=MS1OP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 5490 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2480 5520 0 1 {name=l182 lab=vdd}
T {three small gates, the steering pair and the reset gates} 2530 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 5680 0 0 {name=MS1ON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 5710 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2480 5680 0 1 {name=l184 lab=vss}
N 2440 5520 2440 5600 {}
N 2440 5600 2440 5680 {}
N 2480 5550 2480 5600 {}
N 2480 5600 2480 5650 {}
N 2040 5600 2440 5600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 5960 0 0 {name=MS1TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 5960 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1980 5960 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 5960 0 0 {name=MS1TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 5960 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2180 5960 0 1 {name=l188 lab=vdd}
T {always on} 1920 6040 0 0 0.15 0.15 {}
N 1980 5930 1980 5900 {}
N 1980 5900 2180 5900 {}
N 2180 5900 2180 5930 {}
N 1980 5990 1980 6020 {}
N 1980 6020 2180 6020 {}
N 2180 6020 2180 5990 {}
N 1900 5600 1900 5900 {}
N 1900 5900 1980 5900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 5940 0 0 {name=MS1QP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 5910 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2480 5940 0 1 {name=l190 lab=vdd}
T {same load as s} 2530 5920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 6100 0 0 {name=MS1QN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 6130 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2480 6100 0 1 {name=l192 lab=vss}
N 2440 5940 2440 6020 {}
N 2440 6020 2440 6100 {}
N 2480 5970 2480 6020 {}
N 2480 6020 2480 6070 {}
N 2180 6020 2440 6020 {}
N 2480 5600 2600 5600 {}
N 2600 5600 2740 5600 {}
C {sg13g2_pr/cap_cpara.sym} 2600 5630 0 0 {name=CWS1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 5660 0 1 {name=l193 lab=vss}
T {wire estimate} 2620 5650 0 0 0.15 0.15 {}
N 2480 6020 2600 6020 {}
N 2600 6020 2740 6020 {}
C {sg13g2_pr/cap_cpara.sym} 2600 6050 0 0 {name=CWS1B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 6080 0 1 {name=l194 lab=vss}
T {wire estimate} 2620 6070 0 0 0.15 0.15 {}
C {opin.sym} 2740 5600 0 0 {name=p11 lab=s1}
C {opin.sym} 2740 6020 0 0 {name=p12 lab=s1b}
N 2420 4860 2500 4860 {}
C {lab_pin.sym} 2500 4860 0 1 {name=l195 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 6460 0 0 {name=MR1TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 6460 0 0 {name=l196 lab=s1b}
C {lab_pin.sym} 1980 6460 0 1 {name=l197 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 6460 0 0 {name=MR1TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 6460 0 0 {name=l198 lab=s1}
C {lab_pin.sym} 2180 6460 0 1 {name=l199 lab=vdd}
T {passes p2 while s is off} 1920 6540 0 0 0.15 0.15 {}
N 1980 6430 1980 6400 {}
N 1980 6400 2180 6400 {}
N 2180 6400 2180 6430 {}
N 1980 6490 1980 6520 {}
N 1980 6520 2180 6520 {}
N 2180 6520 2180 6490 {}
N 1840 6400 1980 6400 {}
C {lab_pin.sym} 1840 6400 0 0 {name=l200 lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 6620 0 0 {name=MR1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 6620 0 0 {name=l201 lab=s1}
C {lab_pin.sym} 2480 6650 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2480 6620 0 1 {name=l203 lab=vss}
T {pulls r off while s is on} 2530 6600 0 0 0.15 0.15 {}
N 2180 6520 2480 6520 {}
N 2480 6520 2480 6590 {}
N 2480 6520 2620 6520 {}
N 2620 6520 2760 6520 {}
C {sg13g2_pr/cap_cpara.sym} 2620 6550 0 0 {name=CWR1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2620 6580 0 1 {name=l204 lab=vss}
T {wire estimate} 2640 6570 0 0 0.15 0.15 {}
C {opin.sym} 2760 6520 0 0 {name=p13 lab=r1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 7020 0 0 {name=MR1BTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 7020 0 0 {name=l205 lab=s1b}
C {lab_pin.sym} 1980 7020 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 7020 0 0 {name=MR1BTP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 7020 0 0 {name=l207 lab=s1}
C {lab_pin.sym} 2180 7020 0 1 {name=l208 lab=vdd}
T {wider NMOS: rb falls as fast as r rises} 1920 7100 0 0 0.15 0.15 {}
N 1980 6990 1980 6960 {}
N 1980 6960 2180 6960 {}
N 2180 6960 2180 6990 {}
N 1980 7050 1980 7080 {}
N 1980 7080 2180 7080 {}
N 2180 7080 2180 7050 {}
N 1840 6960 1980 6960 {}
C {lab_pin.sym} 1840 6960 0 0 {name=l209 lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 6990 0 0 {name=MR1BU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 6990 0 0 {name=l210 lab=s1b}
C {lab_pin.sym} 2480 6960 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2480 6990 0 1 {name=l212 lab=vdd}
T {pulls rb high while s is on} 2530 6970 0 0 0.15 0.15 {}
N 2180 7080 2480 7080 {}
N 2480 7080 2480 7020 {}
N 2480 7080 2620 7080 {}
N 2620 7080 2760 7080 {}
C {sg13g2_pr/cap_cpara.sym} 2620 7110 0 0 {name=CWR1B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2620 7140 0 1 {name=l213 lab=vss}
T {wire estimate} 2640 7130 0 0 0.15 0.15 {}
C {opin.sym} 2760 7080 0 0 {name=p14 lab=r1b}
T {OTA 2} 3600 4400 0 0 0.3 0.3 {}
C {ipin.sym} 3600 4500 0 0 {name=p15 lab=ramp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 4560 0 0 {name=ML2TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 4560 0 0 {name=l214 lab=phase2_pass}
C {lab_pin.sym} 3820 4560 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 4560 0 0 {name=ML2TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 4560 0 0 {name=l216 lab=phase2_n}
C {lab_pin.sym} 4020 4560 0 1 {name=l217 lab=vdd}
N 3820 4530 3820 4500 {}
N 3820 4500 4020 4500 {}
N 4020 4500 4020 4530 {}
N 3820 4590 3820 4620 {}
N 3820 4620 4020 4620 {}
N 4020 4620 4020 4590 {}
N 3600 4500 3600 4500 {}
N 3600 4500 3820 4500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 4800 0 0 {name=ML2KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 4800 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 4420 4800 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 4800 0 0 {name=ML2KP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 4800 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 4620 4800 0 1 {name=l221 lab=vdd}
N 4420 4770 4420 4740 {}
N 4420 4740 4620 4740 {}
N 4620 4740 4620 4770 {}
N 4420 4830 4420 4860 {}
N 4420 4860 4620 4860 {}
N 4620 4860 4620 4830 {}
N 4020 4620 4100 4620 {}
N 4100 4620 4100 4740 {}
N 4100 4740 4420 4740 {}
N 4100 4740 4100 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 5520 0 0 {name=MS2IP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4240 5490 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 4240 5520 0 1 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 5680 0 0 {name=MS2IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4240 5710 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 4240 5680 0 1 {name=l225 lab=vss}
N 4200 5520 4200 5600 {}
N 4200 5600 4200 5680 {}
N 4240 5550 4240 5600 {}
N 4240 5600 4240 5650 {}
N 4100 5600 4200 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 5520 0 0 {name=MS2OP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 5490 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 4680 5520 0 1 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 5680 0 0 {name=MS2ON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 5710 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 4680 5680 0 1 {name=l229 lab=vss}
N 4640 5520 4640 5600 {}
N 4640 5600 4640 5680 {}
N 4680 5550 4680 5600 {}
N 4680 5600 4680 5650 {}
N 4240 5600 4640 5600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 5960 0 0 {name=MS2TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 5960 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 4180 5960 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 5960 0 0 {name=MS2TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 5960 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 4380 5960 0 1 {name=l233 lab=vdd}
N 4180 5930 4180 5900 {}
N 4180 5900 4380 5900 {}
N 4380 5900 4380 5930 {}
N 4180 5990 4180 6020 {}
N 4180 6020 4380 6020 {}
N 4380 6020 4380 5990 {}
N 4100 5600 4100 5900 {}
N 4100 5900 4180 5900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 5940 0 0 {name=MS2QP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 5910 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 4680 5940 0 1 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 6100 0 0 {name=MS2QN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 6130 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 4680 6100 0 1 {name=l237 lab=vss}
N 4640 5940 4640 6020 {}
N 4640 6020 4640 6100 {}
N 4680 5970 4680 6020 {}
N 4680 6020 4680 6070 {}
N 4380 6020 4640 6020 {}
N 4680 5600 4800 5600 {}
N 4800 5600 4940 5600 {}
C {sg13g2_pr/cap_cpara.sym} 4800 5630 0 0 {name=CWS2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4800 5660 0 1 {name=l238 lab=vss}
T {wire estimate} 4820 5650 0 0 0.15 0.15 {}
N 4680 6020 4800 6020 {}
N 4800 6020 4940 6020 {}
C {sg13g2_pr/cap_cpara.sym} 4800 6050 0 0 {name=CWS2B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4800 6080 0 1 {name=l239 lab=vss}
T {wire estimate} 4820 6070 0 0 0.15 0.15 {}
C {opin.sym} 4940 5600 0 0 {name=p16 lab=s2}
C {opin.sym} 4940 6020 0 0 {name=p17 lab=s2b}
N 4620 4860 4700 4860 {}
C {lab_pin.sym} 4700 4860 0 1 {name=l240 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 6460 0 0 {name=MR2TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 6460 0 0 {name=l241 lab=s2b}
C {lab_pin.sym} 4180 6460 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 6460 0 0 {name=MR2TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 6460 0 0 {name=l243 lab=s2}
C {lab_pin.sym} 4380 6460 0 1 {name=l244 lab=vdd}
N 4180 6430 4180 6400 {}
N 4180 6400 4380 6400 {}
N 4380 6400 4380 6430 {}
N 4180 6490 4180 6520 {}
N 4180 6520 4380 6520 {}
N 4380 6520 4380 6490 {}
N 4040 6400 4180 6400 {}
C {lab_pin.sym} 4040 6400 0 0 {name=l245 lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 6620 0 0 {name=MR2D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 6620 0 0 {name=l246 lab=s2}
C {lab_pin.sym} 4680 6650 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 4680 6620 0 1 {name=l248 lab=vss}
N 4380 6520 4680 6520 {}
N 4680 6520 4680 6590 {}
N 4680 6520 4820 6520 {}
N 4820 6520 4960 6520 {}
C {sg13g2_pr/cap_cpara.sym} 4820 6550 0 0 {name=CWR2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4820 6580 0 1 {name=l249 lab=vss}
T {wire estimate} 4840 6570 0 0 0.15 0.15 {}
C {opin.sym} 4960 6520 0 0 {name=p18 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 7020 0 0 {name=MR2BTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 7020 0 0 {name=l250 lab=s2b}
C {lab_pin.sym} 4180 7020 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 7020 0 0 {name=MR2BTP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 7020 0 0 {name=l252 lab=s2}
C {lab_pin.sym} 4380 7020 0 1 {name=l253 lab=vdd}
N 4180 6990 4180 6960 {}
N 4180 6960 4380 6960 {}
N 4380 6960 4380 6990 {}
N 4180 7050 4180 7080 {}
N 4180 7080 4380 7080 {}
N 4380 7080 4380 7050 {}
N 4040 6960 4180 6960 {}
C {lab_pin.sym} 4040 6960 0 0 {name=l254 lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 6990 0 0 {name=MR2BU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 6990 0 0 {name=l255 lab=s2b}
C {lab_pin.sym} 4680 6960 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 4680 6990 0 1 {name=l257 lab=vdd}
N 4380 7080 4680 7080 {}
N 4680 7080 4680 7020 {}
N 4680 7080 4820 7080 {}
N 4820 7080 4960 7080 {}
C {sg13g2_pr/cap_cpara.sym} 4820 7110 0 0 {name=CWR2B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4820 7140 0 1 {name=l258 lab=vss}
T {wire estimate} 4840 7130 0 0 0.15 0.15 {}
C {opin.sym} 4960 7080 0 0 {name=p19 lab=r2b}
T {OTA 3} 5800 4400 0 0 0.3 0.3 {}
C {ipin.sym} 5800 4500 0 0 {name=p20 lab=ramp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 4560 0 0 {name=ML3TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 4560 0 0 {name=l259 lab=phase2_pass}
C {lab_pin.sym} 6020 4560 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 4560 0 0 {name=ML3TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 4560 0 0 {name=l261 lab=phase2_n}
C {lab_pin.sym} 6220 4560 0 1 {name=l262 lab=vdd}
N 6020 4530 6020 4500 {}
N 6020 4500 6220 4500 {}
N 6220 4500 6220 4530 {}
N 6020 4590 6020 4620 {}
N 6020 4620 6220 4620 {}
N 6220 4620 6220 4590 {}
N 5800 4500 5800 4500 {}
N 5800 4500 6020 4500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 4800 0 0 {name=ML3KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 4800 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 6620 4800 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 4800 0 0 {name=ML3KP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 4800 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 6820 4800 0 1 {name=l266 lab=vdd}
N 6620 4770 6620 4740 {}
N 6620 4740 6820 4740 {}
N 6820 4740 6820 4770 {}
N 6620 4830 6620 4860 {}
N 6620 4860 6820 4860 {}
N 6820 4860 6820 4830 {}
N 6220 4620 6300 4620 {}
N 6300 4620 6300 4740 {}
N 6300 4740 6620 4740 {}
N 6300 4740 6300 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6420 5520 0 0 {name=MS3IP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6440 5490 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 6440 5520 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6420 5680 0 0 {name=MS3IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 5710 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 6440 5680 0 1 {name=l270 lab=vss}
N 6400 5520 6400 5600 {}
N 6400 5600 6400 5680 {}
N 6440 5550 6440 5600 {}
N 6440 5600 6440 5650 {}
N 6300 5600 6400 5600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6860 5520 0 0 {name=MS3OP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6880 5490 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 6880 5520 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 5680 0 0 {name=MS3ON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 5710 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 6880 5680 0 1 {name=l274 lab=vss}
N 6840 5520 6840 5600 {}
N 6840 5600 6840 5680 {}
N 6880 5550 6880 5600 {}
N 6880 5600 6880 5650 {}
N 6440 5600 6840 5600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 5960 0 0 {name=MS3TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6340 5960 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 6380 5960 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 5960 0 0 {name=MS3TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6540 5960 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 6580 5960 0 1 {name=l278 lab=vdd}
N 6380 5930 6380 5900 {}
N 6380 5900 6580 5900 {}
N 6580 5900 6580 5930 {}
N 6380 5990 6380 6020 {}
N 6380 6020 6580 6020 {}
N 6580 6020 6580 5990 {}
N 6300 5600 6300 5900 {}
N 6300 5900 6380 5900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6860 5940 0 0 {name=MS3QP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6880 5910 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 6880 5940 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 6100 0 0 {name=MS3QN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 6130 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 6880 6100 0 1 {name=l282 lab=vss}
N 6840 5940 6840 6020 {}
N 6840 6020 6840 6100 {}
N 6880 5970 6880 6020 {}
N 6880 6020 6880 6070 {}
N 6580 6020 6840 6020 {}
N 6880 5600 7000 5600 {}
N 7000 5600 7140 5600 {}
C {sg13g2_pr/cap_cpara.sym} 7000 5630 0 0 {name=CWS3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7000 5660 0 1 {name=l283 lab=vss}
T {wire estimate} 7020 5650 0 0 0.15 0.15 {}
N 6880 6020 7000 6020 {}
N 7000 6020 7140 6020 {}
C {sg13g2_pr/cap_cpara.sym} 7000 6050 0 0 {name=CWS3B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7000 6080 0 1 {name=l284 lab=vss}
T {wire estimate} 7020 6070 0 0 0.15 0.15 {}
C {opin.sym} 7140 5600 0 0 {name=p21 lab=s3}
C {opin.sym} 7140 6020 0 0 {name=p22 lab=s3b}
N 6820 4860 6900 4860 {}
C {lab_pin.sym} 6900 4860 0 1 {name=l285 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 6460 0 0 {name=MR3TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6340 6460 0 0 {name=l286 lab=s3b}
C {lab_pin.sym} 6380 6460 0 1 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 6460 0 0 {name=MR3TP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6540 6460 0 0 {name=l288 lab=s3}
C {lab_pin.sym} 6580 6460 0 1 {name=l289 lab=vdd}
N 6380 6430 6380 6400 {}
N 6380 6400 6580 6400 {}
N 6580 6400 6580 6430 {}
N 6380 6490 6380 6520 {}
N 6380 6520 6580 6520 {}
N 6580 6520 6580 6490 {}
N 6240 6400 6380 6400 {}
C {lab_pin.sym} 6240 6400 0 0 {name=l290 lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6860 6620 0 0 {name=MR3D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6840 6620 0 0 {name=l291 lab=s3}
C {lab_pin.sym} 6880 6650 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 6880 6620 0 1 {name=l293 lab=vss}
N 6580 6520 6880 6520 {}
N 6880 6520 6880 6590 {}
N 6880 6520 7020 6520 {}
N 7020 6520 7160 6520 {}
C {sg13g2_pr/cap_cpara.sym} 7020 6550 0 0 {name=CWR3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7020 6580 0 1 {name=l294 lab=vss}
T {wire estimate} 7040 6570 0 0 0.15 0.15 {}
C {opin.sym} 7160 6520 0 0 {name=p23 lab=r3}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 7020 0 0 {name=MR3BTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6340 7020 0 0 {name=l295 lab=s3b}
C {lab_pin.sym} 6380 7020 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 7020 0 0 {name=MR3BTP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6540 7020 0 0 {name=l297 lab=s3}
C {lab_pin.sym} 6580 7020 0 1 {name=l298 lab=vdd}
N 6380 6990 6380 6960 {}
N 6380 6960 6580 6960 {}
N 6580 6960 6580 6990 {}
N 6380 7050 6380 7080 {}
N 6380 7080 6580 7080 {}
N 6580 7080 6580 7050 {}
N 6240 6960 6380 6960 {}
C {lab_pin.sym} 6240 6960 0 0 {name=l299 lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 6860 6990 0 0 {name=MR3BU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6840 6990 0 0 {name=l300 lab=s3b}
C {lab_pin.sym} 6880 6960 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 6880 6990 0 1 {name=l302 lab=vdd}
N 6580 7080 6880 7080 {}
N 6880 7080 6880 7020 {}
N 6880 7080 7020 7080 {}
N 7020 7080 7160 7080 {}
C {sg13g2_pr/cap_cpara.sym} 7020 7110 0 0 {name=CWR3B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7020 7140 0 1 {name=l303 lab=vss}
T {wire estimate} 7040 7130 0 0 0.15 0.15 {}
C {opin.sym} 7160 7080 0 0 {name=p24 lab=r3b}
C {iopin.sym} -400 0 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p26 lab=vss}
