v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -15 30 70 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
L 4 -40 0 -30 0 {}
T {a} -27 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=in}
L 4 -40 20 -30 20 {}
T {b} -27 15 0 0 0.15 0.15 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 30 0 40 0 {}
T {y} 27 -5 0 1 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vdd dir=inout}
L 4 -40 40 -30 40 {}
T {vdd} -27 35 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
L 4 -40 60 -30 60 {}
T {vss} -27 55 0 0 0.15 0.15 {}
T {@symname} -30 -32 0 0 0.2 0.2 {}
T {@name} 0 -32 0 0 0.2 0.2 {}
