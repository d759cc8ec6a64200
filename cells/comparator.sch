v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 300 690 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 300 0 0 {name=p3 lab=inp}
C {ipin.sym} 560 300 0 1 {name=p4 lab=inn}
C {ipin.sym} 820 540 0 0 {name=p5 lab=clk}
C {opin.sym} 1800 300 0 0 {name=p6 lab=q}
C {ipin.sym} 200 420 0 0 {name=p7 lab=en}
C {ipin.sym} 180 510 0 0 {name=p8 lab=vb}
T {Comparator with preamplifier} 0 -120 0 0 0.6 0.6 {}
T {Preamplifier, powered while en is high} 40 -30 0 0 0.4 0.4 {}
N 100 80 160 80 {}
N 160 80 240 80 {}
N 240 80 360 80 {}
N 360 80 440 80 {}
N 160 120 160 80 {}
N 240 120 240 80 {}
N 360 120 360 80 {}
N 440 120 440 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 150 0 0 {name=MD1 l=10u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 150 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {diode load, long L for low gm and so little offset, at the 10 um the model covers} -300 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 150 0 1 {name=MX1 l=10u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 150 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 150 0 0 {name=MX2 l=10u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {cross pair at 0.85 of the diode width, gain 18 to 21 and still no hysteresis} 500 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 150 0 1 {name=MD2 l=10u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 120 150 120 190 {}
N 120 190 160 190 {}
N 480 150 480 190 {}
N 480 190 440 190 {}
N 160 180 160 190 {}
N 160 190 160 210 {}
N 160 210 160 250 {}
N 160 250 160 270 {}
N 440 180 440 190 {}
N 440 190 440 210 {}
N 440 210 440 230 {}
N 440 230 440 270 {}
N 240 180 240 210 {}
N 240 210 160 210 {}
N 360 180 360 210 {}
N 360 210 440 210 {}
N 280 150 280 230 {}
N 280 230 440 230 {}
N 320 150 320 250 {}
N 320 250 160 250 {}
C {sg13g2_pr/cap_cmim.sym} 40 240 0 0 {name=CN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 270 0 1 {name=l5 sig_type=std_logic lab=vss}
T {0.5 pF each, cuts the latch kick at the pair drains} -300 250 0 0 0.15 0.15 {}
N 40 210 160 210 {}
C {lab_pin.sym} 40 210 0 0 {name=l6 sig_type=std_logic lab=amp_n}
C {sg13g2_pr/cap_cmim.sym} 560 240 0 0 {name=CP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l7 sig_type=std_logic lab=vss}
N 440 210 560 210 {}
C {lab_pin.sym} 560 210 0 1 {name=l8 sig_type=std_logic lab=amp_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 0 {name=MP1 l=8u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {1024 um2 each in 8 um fingers, 0.19 mV sigma for the pair, weak inversion} -300 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 1 {name=MP2 l=8u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l10 sig_type=std_logic lab=vss}
N 60 300 120 300 {}
N 480 300 560 300 {}
N 160 330 160 360 {}
N 160 360 300 360 {}
N 300 360 440 360 {}
N 440 360 440 330 {}
C {lab_wire.sym} 160 345 0 0 {name=l11 sig_type=std_logic lab=src}
N 300 360 300 390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 420 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cuts the tail while the filter runs} 340 410 0 0 0.15 0.15 {}
N 200 420 260 420 {}
N 300 450 300 480 {}
C {lab_wire.sym} 300 465 0 0 {name=l13 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 510 0 0 {name=MTT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 510 0 1 {name=l14 sig_type=std_logic lab=vss}
T {one bias unit, 1 uA} 340 500 0 0 0.15 0.15 {}
N 300 540 300 570 {}
C {lab_wire.sym} 300 555 0 0 {name=l15 sig_type=std_logic lab=tail_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 600 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 600 0 1 {name=l16 sig_type=std_logic lab=vss}
N 180 510 220 510 {}
N 220 510 260 510 {}
N 220 510 220 600 {}
N 220 600 260 600 {}
N 300 630 300 690 {}
T {StrongARM latch, precharged while clk is low} 700 -30 0 0 0.4 0.4 {}
N 800 80 860 80 {}
N 860 80 940 80 {}
N 940 80 1000 80 {}
C {lab_pin.sym} 800 80 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 800 120 800 80 {}
N 860 120 860 80 {}
N 940 120 940 80 {}
N 1000 120 1000 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 150 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {regeneration, as before} 1060 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 150 0 1 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 150 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 150 0 1 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 150 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 150 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 900 100 900 150 {}
C {lab_pin.sym} 900 100 0 0 {name=l22 sig_type=std_logic lab=clk}
N 800 180 800 200 {}
N 800 200 800 220 {}
N 800 220 800 270 {}
N 1000 180 1000 200 {}
N 1000 200 1000 240 {}
N 1000 240 1000 270 {}
N 860 180 860 200 {}
N 860 200 800 200 {}
N 940 180 940 200 {}
N 940 200 1000 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 300 0 1 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 300 0 0 {name=l24 sig_type=std_logic lab=vss}
N 760 150 760 240 {}
N 760 240 760 300 {}
N 760 240 1000 240 {}
N 1040 150 1040 220 {}
N 1040 220 1040 300 {}
N 1040 220 800 220 {}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 280 0 1 {name=l25 sig_type=std_logic lab=vss}
N 700 220 800 220 {}
C {lab_pin.sym} 700 220 0 0 {name=l26 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1100 270 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 300 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1000 240 1100 240 {}
C {lab_pin.sym} 1100 240 0 1 {name=l28 sig_type=std_logic lab=outp}
N 800 330 800 360 {}
N 800 360 800 390 {}
C {lab_wire.sym} 800 345 0 0 {name=l29 sig_type=std_logic lab=xn}
N 1000 330 1000 360 {}
N 1000 360 1000 390 {}
C {lab_wire.sym} 1000 345 0 0 {name=l30 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 330 0 1 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {precharge, small} 1060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 330 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 860 360 800 360 {}
N 940 360 1000 360 {}
C {lab_pin.sym} 900 330 0 0 {name=l35 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 420 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 420 0 1 {name=l36 sig_type=std_logic lab=vss}
T {8 um2, its offset is divided by the preamplifier gain} 1060 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 420 0 1 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l37 sig_type=std_logic lab=vss}
N 740 420 760 420 {}
C {lab_pin.sym} 740 420 0 0 {name=l38 sig_type=std_logic lab=amp_p}
N 1040 420 1060 420 {}
C {lab_pin.sym} 1060 420 0 1 {name=l39 sig_type=std_logic lab=amp_n}
N 800 450 800 480 {}
N 800 480 900 480 {}
N 900 480 1000 480 {}
N 1000 480 1000 450 {}
C {lab_wire.sym} 800 465 0 0 {name=l40 sig_type=std_logic lab=tail_latch}
N 900 480 900 510 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 540 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 540 0 1 {name=l41 sig_type=std_logic lab=vss}
T {strong tail for a fast decision at slow_cold} 940 560 0 0 0.15 0.15 {}
N 820 540 860 540 {}
C {lab_pin.sym} 900 570 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Buffers} 1200 -30 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 180 0 0 {name=MBNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 180 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=MBNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 330 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1260 210 1260 240 {}
N 1260 240 1260 270 {}
N 1220 180 1220 240 {}
N 1220 240 1220 300 {}
N 1180 240 1220 240 {}
C {lab_pin.sym} 1180 240 0 0 {name=l47 sig_type=std_logic lab=outn}
N 1260 240 1300 240 {}
C {lab_pin.sym} 1300 240 0 1 {name=l48 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 180 0 0 {name=MBPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=MBPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 150 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 330 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1460 210 1460 240 {}
N 1460 240 1460 270 {}
N 1420 180 1420 240 {}
N 1420 240 1420 300 {}
N 1380 240 1420 240 {}
C {lab_pin.sym} 1380 240 0 0 {name=l53 sig_type=std_logic lab=outp}
N 1460 240 1500 240 {}
C {lab_pin.sym} 1500 240 0 1 {name=l54 sig_type=std_logic lab=reset}
T {equal loads on outn and outp} 1200 370 0 0 0.15 0.15 {}
T {Set-reset latch} 1580 -30 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 150 0 0 {name=ML1PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 240 0 0 {name=ML1PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 240 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 360 0 0 {name=ML1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 360 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 360 0 1 {name=ML1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 360 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 120 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1660 180 1660 210 {}
C {lab_wire.sym} 1660 195 0 0 {name=l60 sig_type=std_logic lab=ml1_m}
N 1660 270 1660 300 {}
N 1660 300 1660 330 {}
N 1660 300 1700 300 {}
N 1700 300 1700 330 {}
C {lab_pin.sym} 1660 390 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 390 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1620 150 1580 150 {}
N 1580 150 1580 360 {}
N 1580 360 1620 360 {}
C {lab_pin.sym} 1580 150 0 0 {name=l63 sig_type=std_logic lab=reset}
N 1620 240 1600 240 {}
C {lab_pin.sym} 1600 240 0 0 {name=l64 sig_type=std_logic lab=qb}
N 1740 360 1760 360 {}
C {lab_pin.sym} 1760 360 0 1 {name=l65 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 150 0 0 {name=ML2PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 150 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 240 0 0 {name=ML2PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 240 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 360 0 0 {name=ML2NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 360 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 360 0 1 {name=ML2NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 360 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 120 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1960 180 1960 210 {}
C {lab_wire.sym} 1960 195 0 0 {name=l71 sig_type=std_logic lab=ml2_m}
N 1960 270 1960 300 {}
N 1960 300 1960 330 {}
N 1960 300 2000 300 {}
N 2000 300 2000 330 {}
C {lab_pin.sym} 1960 390 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 390 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1920 150 1880 150 {}
N 1880 150 1880 360 {}
N 1880 360 1920 360 {}
C {lab_pin.sym} 1880 150 0 0 {name=l74 sig_type=std_logic lab=set}
N 1920 240 1900 240 {}
C {lab_pin.sym} 1900 240 0 0 {name=l75 sig_type=std_logic lab=q}
N 2040 360 2060 360 {}
C {lab_pin.sym} 2060 360 0 1 {name=l76 sig_type=std_logic lab=q}
N 1700 300 1800 300 {}
N 2000 300 2060 300 {}
C {lab_pin.sym} 2060 300 0 1 {name=l77 sig_type=std_logic lab=qb}
T {NOR pair, 4x NMOS width in the series pull-ups; q drives one standard-cell input} 1580 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 500 0 0 {name=MPK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 470 0 1 {name=l90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 530 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 500 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 500 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {parks the latch at q low while en is low, so that no latch node is left undecided at power-up} 1200 490 0 0 0.15 0.15 {}
