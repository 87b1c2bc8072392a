v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -10 -40 -10 -10 {}
L 4 10 10 10 40 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=en dir=in}
B 5 7.5 37.5 12.5 42.5 {name=en_b dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -37.5 -12.5 0 0 0.2 0.2 {}
T {b} 37.5 -12.5 0 1 0.2 0.2 {}
T {en} -12.5 -37.5 0 1 0.15 0.15 {}
T {en_b} 12.5 27.5 0 0 0.15 0.15 {}
T {vdd} 2.5 -37.5 0 0 0.15 0.15 {}
T {vss} -2.5 27.5 0 1 0.15 0.15 {}
T {@symname} -20 -55 0 0 0.2 0.2 {}
T {@name} -20 45 0 0 0.2 0.2 {}
