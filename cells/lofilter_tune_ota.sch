v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=inp}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 780 0 0 {name=M1
L=20
W=100
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l97 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l98 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l99 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l100 sig_type=std_logic lab=vss}
T {input pair 2000 um2 each, offset 0.9 mV at 3 sigma} 1180 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 780 0 0 {name=M2
L=20
W=100
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l102 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l103 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 780 0 0 {name=M3
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l105 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l106 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l107 sig_type=std_logic lab=oas}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {loads two 4/20 in series: low gm, so their offset falls with length} 1700 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 780 0 0 {name=M4
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 810 0 1 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l110 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2040 750 0 1 {name=l111 sig_type=std_logic lab=outs}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1040 0 0 {name=M5
L=4
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l113 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l114 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l116 sig_type=std_logic lab=vss}
T {tail 1 uA} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1040 0 0 {name=M6
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l117 sig_type=std_logic lab=oas}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l118 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 1040 0 0 {name=M7
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l121 sig_type=std_logic lab=outs}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l122 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l124 sig_type=std_logic lab=vdd}
