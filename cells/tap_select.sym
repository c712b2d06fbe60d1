v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -15 30 230 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=normal dir=in}
L 4 -40 0 -30 0 {}
T {normal} -27 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=test dir=in}
L 4 -40 20 -30 20 {}
T {test} -27 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=write dir=in}
L 4 -40 40 -30 40 {}
T {write} -27 35 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=c_norm dir=in}
L 4 -40 60 -30 60 {}
T {c_norm} -27 55 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=c_norm_n dir=in}
L 4 -40 80 -30 80 {}
T {c_norm_n} -27 75 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=c_test dir=in}
L 4 -40 100 -30 100 {}
T {c_test} -27 95 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=c_test_n dir=in}
L 4 -40 120 -30 120 {}
T {c_test_n} -27 115 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=c_write dir=in}
L 4 -40 140 -30 140 {}
T {c_write} -27 135 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=c_write_n dir=in}
L 4 -40 160 -30 160 {}
T {c_write_n} -27 155 0 0 0.15 0.15 {}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
L 4 30 0 40 0 {}
T {out} 27 -5 0 1 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=vdd dir=inout}
L 4 -40 180 -30 180 {}
T {vdd} -27 175 0 0 0.15 0.15 {}
B 5 -42.5 197.5 -37.5 202.5 {name=vss dir=inout}
L 4 -40 200 -30 200 {}
T {vss} -27 195 0 0 0.15 0.15 {}
T {@symname} -30 -32 0 0 0.2 0.2 {}
T {@name} 0 -32 0 0 0.2 0.2 {}
