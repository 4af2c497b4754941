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
C {devices/opin.sym} -200 110 0 0 {name=p9 lab=ib_flags}
C {devices/opin.sym} -200 115 0 0 {name=p10 lab=bias_ok}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 780 0 0 {name=M19 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 780 0 0 {name=l66 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 480 810 0 1 {name=l67 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 480 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {flags block, 2 ua} 400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 780 0 0 {name=M20 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l69 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 700 780 0 0 {name=l70 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 740 810 0 1 {name=l71 sig_type=std_logic lab=ib_flags}
C {devices/lab_pin.sym} 740 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1040 0 0 {name=M21 L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l74 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l75 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {supply detector: 2 ua of ibias against the current of a diode-resistor-diode leg from vdd} 140 950 0 0 0.2 0.2 {}
T {det falls once vdd exceeds the two diodes and 2 ua through rd (6 x 100 k), about 4.1 v} 140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1040 0 0 {name=M22 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l77 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l78 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l79 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1040 0 0 {name=M26 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l81 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l82 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1300 0 0 {name=M23 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l86 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l87 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1300 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l89 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l90 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1300 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l92 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l93 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1300 0 0 {name=RD3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l95 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l96 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1300 0 0 {name=RD4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l98 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l99 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1300 0 0 {name=RD5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l101 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l102 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1300 0 0 {name=RD6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l104 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l105 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1300 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l113 sig_type=std_logic lab=rd6}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l114 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l115 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {leg off with en} 1180 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1560 0 0 {name=M25 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l117 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l118 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 1260 1590 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1560 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1560 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l122 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l123 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {bias_ok = en and not det and not starved} 140 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1560 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l125 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l126 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l127 sig_type=std_logic lab=nor_mid2}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1560 0 0 {name=M29 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l129 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l130 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1560 0 0 {name=M30 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l133 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l134 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1560 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 1820 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l137 sig_type=std_logic lab=nor_mid2}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l138 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 1260 1850 0 1 {name=l139 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 1260 1820 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1820 0 0 {name=M32 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l141 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 960 1820 0 0 {name=l142 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1820 0 1 {name=l144 sig_type=std_logic lab=vss}
T {starved stays high until the bias mirrors carry about half their current} 140 1730 0 0 0.2 0.2 {}
T {a passive pull-up, because every mirrored current is missing in that state} 140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1820 0 0 {name=M33 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l145 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l146 sig_type=std_logic lab=fed}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1820 0 0 {name=RS1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l150 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1820 0 0 {name=RS2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l152 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 500 1850 0 0 {name=l153 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1820 0 0 {name=RS3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l155 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 600 1850 0 0 {name=l156 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1820 0 0 {name=RS4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1790 0 0 {name=l158 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 700 1850 0 0 {name=l159 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 680 1820 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1820 0 0 {name=RS5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l161 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 800 1850 0 0 {name=l162 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1300 0 0 {name=M34 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l164 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l165 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l166 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l167 sig_type=std_logic lab=vss}
T {nmos beside the pmos link: cold and slow at 4.5 v the pmos link's body effect left it off and starved the bias} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1040 0 0 {name=M35 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l201 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l202 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 1040 0 0 {name=M36 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l204 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l205 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l206 sig_type=std_logic lab=fed}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1300 0 0 {name=M37 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1270 0 1 {name=l208 sig_type=std_logic lab=fed}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l209 sig_type=std_logic lab=fed}
C {devices/lab_pin.sym} 1780 1330 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1300 0 1 {name=l211 sig_type=std_logic lab=vss}
T {fed: 1 ua of the bias mirror into a diode, so it rises only with mirrored current} 1440 950 0 0 0.2 0.2 {}
T {m33 is 4x the fed diode against about 4 ua of rs} 1440 980 0 0 0.2 0.2 {}
T {m21 16/16 for a close match to m1 at 2 ua; cascode m22 small, so det is not slowed by its gate} 140 1110 0 0 0.2 0.2 {}
T {m23, m25 and m26 4/20 sit near zero tempco at 2 ua, so the trip follows mostly rd and the poly corner} 140 1380 0 0 0.2 0.2 {}
