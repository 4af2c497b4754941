v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
T {inp} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=out dir=out}
T {out} 95 34 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pb dir=in}
T {pb} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
T {en} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en_b dir=in}
T {en_b} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
T {vdd} -95 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
T {vss} -95 134 0 0 0.2 0.2 {}
T {@symname} -90 -40 0 0 0.25 0.25 {}
T {@name} -90 165 0 0 0.25 0.25 {}
