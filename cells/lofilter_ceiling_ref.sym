v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 200 -100 200 -100 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcn dir=in}
T {vcn} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=in}
T {ib} -95 14 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vcn_low dir=out}
T {vcn_low} 95 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ceil_low dir=out}
T {ceil_low} 95 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ceil_p dir=out}
T {ceil_p} 95 134 0 1 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
T {vdd} -95 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
T {vss} -95 174 0 0 0.2 0.2 {}
T {@symname} -90 -40 0 0 0.25 0.25 {}
T {@name} -90 205 0 0 0.25 0.25 {}
