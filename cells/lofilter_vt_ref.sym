v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 220 -100 220 -100 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=inout}
T {vcm} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vwell_p dir=inout}
T {vwell_p} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vwell_n dir=inout}
T {vwell_n} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pb dir=in}
T {pb} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ib dir=in}
T {ib} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=hold dir=in}
T {hold} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=hold_b dir=in}
T {hold_b} -95 114 0 0 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=floor_n dir=out}
T {floor_n} 95 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=floor_p dir=out}
T {floor_p} 95 154 0 1 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vdd dir=inout}
T {vdd} -95 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
T {vss} -95 194 0 0 0.2 0.2 {}
T {@symname} -90 -40 0 0 0.25 0.25 {}
T {@name} -90 225 0 0 0.25 0.25 {}
