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
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=inout}
T {vcm} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vwell_p dir=inout}
T {vwell_p} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vwell_n dir=inout}
T {vwell_n} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
T {ib} -95 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=narrow_low dir=out}
T {narrow_low} 95 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=narrowest_low dir=out}
T {narrowest_low} 95 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=narrow_p dir=out}
T {narrow_p} 95 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=narrowest_p dir=out}
T {narrowest_p} 95 134 0 1 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
T {vdd} -95 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
T {vss} -95 174 0 0 0.2 0.2 {}
T {@symname} -90 -40 0 0 0.25 0.25 {}
T {@name} -90 205 0 0 0.25 0.25 {}
