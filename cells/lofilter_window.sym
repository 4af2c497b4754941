v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 180 -100 180 -100 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref_top dir=in}
T {ref_top} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rep_top dir=in}
T {rep_top} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=in}
T {ib} -95 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ref_low dir=out}
T {ref_low} 95 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ref_lower dir=out}
T {ref_lower} 95 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=rep_low dir=out}
T {rep_low} 95 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=rep_lower dir=out}
T {rep_lower} 95 114 0 1 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vdd dir=inout}
T {vdd} -95 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vss dir=inout}
T {vss} -95 154 0 0 0.2 0.2 {}
T {@symname} -90 -40 0 0 0.25 0.25 {}
T {@name} -90 185 0 0 0.25 0.25 {}
