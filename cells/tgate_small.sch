v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small transmission gate for floating plates and virtual grounds} -100 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 30 0 0 {name=p2 lab=b}
C {ipin.sym} 0 60 0 0 {name=p3 lab=on}
C {ipin.sym} 0 90 0 0 {name=p4 lab=onb}
C {iopin.sym} 0 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 150 0 0 {name=p6 lab=vss}
T {Switch pair} 240 -75 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 20 0 0 {name=l1 lab=on}
C {lab_pin.sym} 320 20 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 -10 0 1 {name=l3 lab=a}
C {lab_pin.sym} 320 50 0 1 {name=l4 lab=b}
T {a quarter of the tgate: 34 kOhm with M2 at vcm in slow_cold, still 50 ns into the largest plate} 260 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=M2 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l5 lab=onb}
C {lab_pin.sym} 740 20 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 740 -10 0 1 {name=l7 lab=a}
C {lab_pin.sym} 740 50 0 1 {name=l8 lab=b}
T {three times the NMOS width, as in the tgate} 680 65 0 0 0.15 0.15 {}
T {Half-size dummies on the floating side b} 240 185 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=M3 l=0.3u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 280 0 0 {name=l9 lab=onb}
C {lab_pin.sym} 320 280 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l11 lab=b}
C {lab_pin.sym} 320 310 0 1 {name=l12 lab=b}
T {Half of M1. The dummies are on while b floats, and their gate leakage drains b, hence the small pair} 260 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=M4 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 280 0 0 {name=l13 lab=on}
C {lab_pin.sym} 740 280 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l15 lab=b}
C {lab_pin.sym} 740 310 0 1 {name=l16 lab=b}
T {Half of M2, absorbs the M2 charge that lands on b} 680 325 0 0 0.15 0.15 {}
