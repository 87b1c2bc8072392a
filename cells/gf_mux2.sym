v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 20 -15 {}
L 4 -20 30 20 15 {}
L 4 20 -15 20 15 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 20 0 40 0 {}
L 4 -10 -40 -10 -26 {}
L 4 10 -40 10 -19 {}
L 4 0 22 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=in}
B 5 -12.5 -42.5 -7.5 -37.5 {name=s dir=in}
B 5 7.5 -42.5 12.5 -37.5 {name=sb dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -37.5 -32.5 0 0 0.2 0.2 {}
T {b} -37.5 7.5 0 0 0.2 0.2 {}
T {y} 37.5 -12.5 0 1 0.2 0.2 {}
T {@symname} -20 -75 0 1 0.2 0.2 {}
T {@name} -20 45 0 1 0.2 0.2 {}
