v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 320 -80 320 -80 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
L 4 -120 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vb dir=in}
L 4 -120 80 -80 80 {}
T {vb} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=inp dir=in}
L 4 -120 120 -80 120 {}
T {inp} -75 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=inn dir=in}
L 4 -120 160 -80 160 {}
T {inn} -75 154 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
L 4 80 0 120 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=t0 dir=in}
L 4 80 40 120 40 {}
T {t0} 75 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=t1 dir=in}
L 4 80 80 120 80 {}
T {t1} 75 74 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=t2 dir=in}
L 4 80 120 120 120 {}
T {t2} 75 114 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=t3 dir=in}
L 4 80 160 120 160 {}
T {t3} 75 154 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=t4 dir=in}
L 4 80 200 120 200 {}
T {t4} 75 194 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=t5 dir=in}
L 4 80 240 120 240 {}
T {t5} 75 234 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=th dir=in}
L 4 80 280 120 280 {}
T {th} 75 274 0 1 0.2 0.2 {}
T {ota} -40 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
