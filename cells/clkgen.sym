v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -210 80 -210 {}
L 4 -80 210 80 210 {}
L 4 -80 -210 -80 210 {}
L 4 80 -210 80 210 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=vdd dir=inout}
B 5 -102.5 -172.5 -97.5 -167.5 {name=vss dir=inout}
B 5 -102.5 -152.5 -97.5 -147.5 {name=clk dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=run dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=ramp1 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=ramp2 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ramp3 dir=in}
B 5 97.5 -192.5 102.5 -187.5 {name=pa dir=out}
B 5 97.5 -172.5 102.5 -167.5 {name=pab dir=out}
B 5 97.5 -152.5 102.5 -147.5 {name=p1 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=p1b dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=p2 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=p2b dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=r1 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=r1b dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=r2 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=r2b dir=out}
B 5 97.5 7.5 102.5 12.5 {name=r3 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=r3b dir=out}
B 5 97.5 47.5 102.5 52.5 {name=s1 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=s1b dir=out}
B 5 97.5 87.5 102.5 92.5 {name=s2 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=s2b dir=out}
B 5 97.5 127.5 102.5 132.5 {name=s3 dir=out}
B 5 97.5 147.5 102.5 152.5 {name=s3b dir=out}
B 5 97.5 167.5 102.5 172.5 {name=strobe dir=out}
L 7 -100 -190 -80 -190 {}
T {vdd} -75 -196 0 0 0.2 0.2 {}
L 7 -100 -170 -80 -170 {}
T {vss} -75 -176 0 0 0.2 0.2 {}
L 7 -100 -150 -80 -150 {}
T {clk} -75 -156 0 0 0.2 0.2 {}
L 7 -100 -130 -80 -130 {}
T {run} -75 -136 0 0 0.2 0.2 {}
L 7 -100 -110 -80 -110 {}
T {ramp1} -75 -116 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
T {ramp2} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
T {ramp3} -75 -76 0 0 0.2 0.2 {}
L 7 80 -190 100 -190 {}
T {pa} 75 -196 0 1 0.2 0.2 {}
L 7 80 -170 100 -170 {}
T {pab} 75 -176 0 1 0.2 0.2 {}
L 7 80 -150 100 -150 {}
T {p1} 75 -156 0 1 0.2 0.2 {}
L 7 80 -130 100 -130 {}
T {p1b} 75 -136 0 1 0.2 0.2 {}
L 7 80 -110 100 -110 {}
T {p2} 75 -116 0 1 0.2 0.2 {}
L 7 80 -90 100 -90 {}
T {p2b} 75 -96 0 1 0.2 0.2 {}
L 7 80 -70 100 -70 {}
T {r1} 75 -76 0 1 0.2 0.2 {}
L 7 80 -50 100 -50 {}
T {r1b} 75 -56 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
T {r2} 75 -36 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
T {r2b} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
T {r3} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
T {r3b} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
T {s1} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
T {s1b} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
T {s2} 75 84 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
T {s2b} 75 104 0 1 0.2 0.2 {}
L 7 80 130 100 130 {}
T {s3} 75 124 0 1 0.2 0.2 {}
L 7 80 150 100 150 {}
T {s3b} 75 144 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
T {strobe} 75 164 0 1 0.2 0.2 {}
T {@symname} -75 215 0 0 0.25 0.25 {}
T {@name} -75 -230 0 0 0.25 0.25 {}
