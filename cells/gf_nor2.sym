v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 -19 -10 {}
L 4 -40 10 -19 10 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -25 -20 0 -20 {}
L 4 -25 20 0 20 {}
A 4 -45 0 28.28 315 90 {}
A 4 0 -20 40 270 60 {}
A 4 0 20 40 30 60 {}
A 4 37.1 0 2.5 0 360 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -37.5 -22.5 0 0 0.2 0.2 {}
T {b} -37.5 12.5 0 0 0.2 0.2 {}
T {y} 37.5 -12.5 0 1 0.2 0.2 {}
T {vdd} 2.5 -37.5 0 0 0.15 0.15 {}
T {vss} 2.5 27.5 0 0 0.15 0.15 {}
T {@symname} -20 -45 0 1 0.2 0.2 {}
T {@name} -20 35 0 1 0.2 0.2 {}
