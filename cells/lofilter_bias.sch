v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=ib_a1}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=ib_a2}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=ib_tune}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=ib_vcp}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=4
W=20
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode: 10 uA, vov 0.35 V} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 0 0 0 {name=M2
L=4
W=20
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
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {stacked cascode diode} 400 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=M3
L=0.5
W=2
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos link stays off with ibias below vss} 660 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 0 {name=M16
L=0.5
W=1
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
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {enable inverter} 920 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=M17
L=0.5
W=1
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
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 260 0 0 {name=M18
L=0.5
W=2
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
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {host sink fed from vss when off} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 260 0 0 {name=M4
L=0.5
W=1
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
C {devices/lab_pin.sym} 480 290 0 1 {name=l25 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 440 260 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {gate pull-up when off} 400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 260 0 0 {name=M5
L=0.5
W=1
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
C {devices/lab_pin.sym} 740 290 0 1 {name=l29 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 260 0 0 {name=M6
L=4
W=20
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
C {devices/lab_pin.sym} 1000 290 0 1 {name=l33 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 960 260 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror 1:1, l 4 um} 920 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 260 0 0 {name=M7
L=4
W=20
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
C {devices/lab_pin.sym} 1260 290 0 1 {name=l37 sig_type=std_logic lab=ib_a1}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l38 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l39 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode for rout} 1180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 520 0 0 {name=M8
L=4
W=20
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
C {devices/lab_pin.sym} 220 550 0 1 {name=l41 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 490 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 520 0 0 {name=M9
L=4
W=20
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
C {devices/lab_pin.sym} 480 550 0 1 {name=l45 sig_type=std_logic lab=ib_a2}
C {devices/lab_pin.sym} 440 520 0 0 {name=l46 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 480 490 0 1 {name=l47 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 480 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 520 0 0 {name=M10
L=4
W=20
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
C {devices/lab_pin.sym} 740 550 0 1 {name=l49 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 700 520 0 0 {name=l50 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 740 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 520 0 0 {name=M11
L=4
W=20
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
C {devices/lab_pin.sym} 1000 550 0 1 {name=l53 sig_type=std_logic lab=ib_tune}
C {devices/lab_pin.sym} 960 520 0 0 {name=l54 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l55 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 520 0 0 {name=M12
L=4
W=20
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
C {devices/lab_pin.sym} 1260 550 0 1 {name=l57 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l58 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 780 0 0 {name=M13
L=4
W=20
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
C {devices/lab_pin.sym} 220 810 0 1 {name=l61 sig_type=std_logic lab=ib_vcp}
C {devices/lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 220 750 0 1 {name=l63 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 220 780 0 1 {name=l64 sig_type=std_logic lab=vdd}
