v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=vctl}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=vcn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=vcn_sense}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=vcp}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=vcp_sense}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=4
W=6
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode: 2 x 5 uA units} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 0 0 0 {name=M2
L=4
W=6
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
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {mirrors off when disabled} 660 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 0 {name=M4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=M5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=M7
L=0.5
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
C {devices/lab_pin.sym} 1780 30 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {hold vcn at vdd} 1700 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 0 0 0 {name=M8
L=0.5
W=4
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
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {hold vcp at vss} 1960 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=M9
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output stage off} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 260 0 0 {name=M10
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l37 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 440 260 0 0 {name=l38 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 480 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 260 0 0 {name=M11
L=1
W=10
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l41 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 740 290 0 1 {name=l43 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 740 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {nmos pair near 0.6 vdd} 660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 260 0 0 {name=M12
L=1
W=10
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
C {devices/lab_pin.sym} 1000 230 0 1 {name=l45 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 960 260 0 0 {name=l46 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l47 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 260 0 0 {name=M13
L=2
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
C {devices/lab_pin.sym} 1260 290 0 1 {name=l49 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l50 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 260 0 0 {name=M14
L=2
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
C {devices/lab_pin.sym} 1520 290 0 1 {name=l53 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 260 0 0 {name=M15
L=4
W=6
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
C {devices/lab_pin.sym} 1780 230 0 1 {name=l57 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail 5 uA} 1700 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 260 0 0 {name=M16
L=0.5
W=40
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
C {devices/lab_pin.sym} 2040 290 0 1 {name=l61 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l62 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 260 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {output 20 uA into a few pF} 1960 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=M17
L=4
W=6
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
C {devices/lab_pin.sym} 220 490 0 1 {name=l65 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 520 0 0 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {output sink 4 x 5 uA} 140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 520 0 0 {name=M18
L=4
W=6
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
C {devices/lab_pin.sym} 480 490 0 1 {name=l69 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 440 520 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 480 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 520 0 0 {name=M19
L=4
W=6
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
C {devices/lab_pin.sym} 740 490 0 1 {name=l73 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 700 520 0 0 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 740 550 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 520 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 520 0 0 {name=M20
L=4
W=6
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
C {devices/lab_pin.sym} 1000 490 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 960 520 0 0 {name=l78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l81 sig_type=std_logic lab=bz}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l82 sig_type=std_logic lab=b1}
T {miller} 1180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 520 0 0 {name=R1
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l83 sig_type=std_logic lab=bz}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l84 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l85 sig_type=std_logic lab=vss}
T {nulling resistor} 1440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 520 0 0 {name=M21
L=4
W=6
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
C {devices/lab_pin.sym} 1780 490 0 1 {name=l86 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l87 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 520 0 1 {name=l89 sig_type=std_logic lab=vss}
T {feeds pmos bias, 5 uA} 1700 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 520 0 0 {name=M22
L=2
W=8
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
C {devices/lab_pin.sym} 2040 550 0 1 {name=l90 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2040 490 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 520 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {pmos bias diode} 1960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 780 0 0 {name=M23
L=2
W=8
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
C {devices/lab_pin.sym} 220 810 0 1 {name=l94 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 180 780 0 0 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 750 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 780 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {tail 5 uA} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 780 0 0 {name=M24
L=1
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
C {devices/lab_pin.sym} 480 810 0 1 {name=l98 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 440 780 0 0 {name=l99 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 750 0 1 {name=l100 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 480 780 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {pmos pair at vcm} 400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 780 0 0 {name=M25
L=1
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
C {devices/lab_pin.sym} 740 810 0 1 {name=l102 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 700 780 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 750 0 1 {name=l104 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 740 780 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 780 0 0 {name=M26
L=2
W=4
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
C {devices/lab_pin.sym} 1000 750 0 1 {name=l106 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 960 780 0 0 {name=l107 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 780 0 0 {name=M27
L=2
W=4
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
C {devices/lab_pin.sym} 1260 750 0 1 {name=l110 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l111 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 780 0 0 {name=M28
L=0.5
W=20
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
C {devices/lab_pin.sym} 1520 750 0 1 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l115 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l117 sig_type=std_logic lab=vss}
T {output pulls vcp near vss} 1440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 780 0 0 {name=M29
L=2
W=8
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
C {devices/lab_pin.sym} 1780 810 0 1 {name=l118 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l119 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {output source 4 x 5 uA} 1700 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 780 0 0 {name=M30
L=2
W=8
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
C {devices/lab_pin.sym} 2040 810 0 1 {name=l122 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l123 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2040 750 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1040 0 0 {name=M31
L=2
W=8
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
C {devices/lab_pin.sym} 220 1070 0 1 {name=l126 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l127 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1040 0 0 {name=M32
L=2
W=8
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
C {devices/lab_pin.sym} 480 1070 0 1 {name=l130 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l131 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1040 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l134 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l135 sig_type=std_logic lab=c1}
T {miller} 660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1040 0 0 {name=R2
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 1010 0 0 {name=l136 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l137 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l138 sig_type=std_logic lab=vss}
T {nulling resistor} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1040 0 0 {name=R3
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1010 0 0 {name=l139 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l140 sig_type=std_logic lab=ri1}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l141 sig_type=std_logic lab=vss}
T {input 250 kohm} 1180 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1040 0 0 {name=R4
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l142 sig_type=std_logic lab=ri1}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l143 sig_type=std_logic lab=ri2}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1040 0 0 {name=R5
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 1010 0 0 {name=l145 sig_type=std_logic lab=ri2}
C {devices/lab_pin.sym} 1760 1070 0 0 {name=l146 sig_type=std_logic lab=ri3}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1040 0 0 {name=R6
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l148 sig_type=std_logic lab=ri3}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l149 sig_type=std_logic lab=ri4}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1300 0 0 {name=R7
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l151 sig_type=std_logic lab=ri4}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l152 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1300 0 0 {name=R8
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l154 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l155 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {feedback, matched to input} 400 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1300 0 0 {name=R9
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l157 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l158 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1300 0 0 {name=R10
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l160 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l161 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1300 0 0 {name=R11
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1270 0 0 {name=l163 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1240 1330 0 0 {name=l164 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1300 0 0 {name=R12
L=104
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l166 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l167 sig_type=std_logic lab=vcp_sense}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1560 0 0 {name=R13
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l169 sig_type=std_logic lab=vcn_sense}
C {devices/lab_pin.sym} 200 1590 0 0 {name=l170 sig_type=std_logic lab=fa1}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l171 sig_type=std_logic lab=vss}
T {gain 7.7 about 0.6 vdd: 3.2 Mohm to vcn, 0.8 Mohm to vdd, 1.2 Mohm to vss} 140 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1560 0 0 {name=R14
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 1530 0 0 {name=l172 sig_type=std_logic lab=fa1}
C {devices/lab_pin.sym} 460 1590 0 0 {name=l173 sig_type=std_logic lab=fa2}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1560 0 0 {name=R15
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l175 sig_type=std_logic lab=fa2}
C {devices/lab_pin.sym} 720 1590 0 0 {name=l176 sig_type=std_logic lab=fa3}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1560 0 0 {name=R16
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l178 sig_type=std_logic lab=fa3}
C {devices/lab_pin.sym} 980 1590 0 0 {name=l179 sig_type=std_logic lab=fa4}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1560 0 0 {name=R17
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1530 0 0 {name=l181 sig_type=std_logic lab=fa4}
C {devices/lab_pin.sym} 1240 1590 0 0 {name=l182 sig_type=std_logic lab=fa5}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1560 0 0 {name=R18
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l184 sig_type=std_logic lab=fa5}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l185 sig_type=std_logic lab=fa6}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1820 0 0 {name=R19
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l188 sig_type=std_logic lab=fu1}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l189 sig_type=std_logic lab=vss}
T {reference half} 140 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1820 0 0 {name=R20
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 1790 0 0 {name=l190 sig_type=std_logic lab=fu1}
C {devices/lab_pin.sym} 460 1850 0 0 {name=l191 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1820 0 0 {name=R21
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l193 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l194 sig_type=std_logic lab=fl1}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1820 0 0 {name=R22
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 1790 0 0 {name=l196 sig_type=std_logic lab=fl1}
C {devices/lab_pin.sym} 980 1850 0 0 {name=l197 sig_type=std_logic lab=fl2}
C {devices/lab_pin.sym} 960 1820 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1820 0 0 {name=R23
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1790 0 0 {name=l199 sig_type=std_logic lab=fl2}
C {devices/lab_pin.sym} 1240 1850 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1820 0 0 {name=M33
L=0.5
W=8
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
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l202 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l203 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l204 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {preset vctl to pre, so that vcn starts at vdd; w 8, so that the switch adds little to the divider's time constant at ss and -40 c} 1440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 1560 0 0 {name=R24
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 1530 0 0 {name=l206 sig_type=std_logic lab=fa6}
C {devices/lab_pin.sym} 1760 1590 0 0 {name=l207 sig_type=std_logic lab=fa7}
C {devices/lab_pin.sym} 1740 1560 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 1560 0 0 {name=R25
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l209 sig_type=std_logic lab=fa7}
C {devices/lab_pin.sym} 2020 1590 0 0 {name=l210 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1820 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 0 {name=l212 sig_type=std_logic lab=vcn_sense}
C {devices/lab_pin.sym} 2020 1850 0 0 {name=l213 sig_type=std_logic lab=fb}
T {cancels the divider's own pole} 1960 1730 0 0 0.2 0.2 {}
T {preset divider, on while disabled: the ratio of the gain stage's feedback with vcn at vdd (0.64 : 1.2 mohm) at a twentieth of its resistance, so that 59 pf on vctl is preset within about 8 us of vdd, the logic's first preset after reset} 140 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2100 0 0 {name=R26
L=32
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l215 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2100 0 0 {name=R27
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 2070 0 0 {name=l217 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 460 2130 0 0 {name=l218 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l219 sig_type=std_logic lab=vss}
T {cuts the preset divider's 54 ua when enabled} 660 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2100 0 0 {name=M34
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
C {devices/lab_pin.sym} 740 2070 0 1 {name=l220 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l221 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l223 sig_type=std_logic lab=vss}
T {anti-windup: while vcn is pinned at vdd the ota keeps charging vctl, which then has to slew back for up to 14 us after a range step, so vctl is held near the edge of saturation} 140 2250 0 0 0.2 0.2 {}
T {long copy of the output device: under 1 ua while it saturates, far over once b1 falls into triode drive} 140 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2400 0 0 {name=M35
L=4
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
C {devices/lab_pin.sym} 220 2370 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l225 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l226 sig_type=std_logic lab=aw}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {1 ua threshold} 400 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 2400 0 0 {name=M36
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
C {devices/lab_pin.sym} 480 2370 0 1 {name=l228 sig_type=std_logic lab=aw}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l229 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 480 2430 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 2400 0 1 {name=l231 sig_type=std_logic lab=vss}
T {clamp switch} 660 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2400 0 0 {name=M37
L=1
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
C {devices/lab_pin.sym} 740 2370 0 1 {name=l232 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l233 sig_type=std_logic lab=aw}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l234 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l235 sig_type=std_logic lab=vss}
T {clamp limited to 2 ua, twice what the ota sources, so that vctl creeps back and never dives} 860 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 2400 0 0 {name=M38
L=4
W=2.4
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
C {devices/lab_pin.sym} 1000 2370 0 1 {name=l236 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 960 2400 0 0 {name=l237 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 2430 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 2400 0 1 {name=l239 sig_type=std_logic lab=vss}
T {off when disabled, so that the preset holds} 1180 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 2400 0 0 {name=M39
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
C {devices/lab_pin.sym} 1260 2370 0 1 {name=l240 sig_type=std_logic lab=aw}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l241 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1260 2430 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 2400 0 1 {name=l243 sig_type=std_logic lab=vss}
