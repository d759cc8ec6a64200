v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vb dir=in}
L 7 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {q} 75 -46 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {vb} -75 34 0 0 0.2 0.2 {}
T {@symname} -75 65 0 0 0.25 0.25 {}
T {@name} -75 -80 0 0 0.25 0.25 {}
