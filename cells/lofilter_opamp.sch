v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=senn}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1
L=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode: 10 uA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MB2
L=4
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pmos bias: 10 uA} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MB3
L=2
W=10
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
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode: 10 uA} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MT
L=2
W=80
nf=8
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
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tail: 8 x 10 uA} 900 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M1
L=1
W=120
nf=12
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
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=tail}
T {large area for 1/f noise} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M2
L=1
W=120
nf=12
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=tail}
T {large area for 1/f noise} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=M3
L=4
W=8
nf=2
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
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {fixed load: 20 uA, long for 1/f} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 0 0 0 {name=M4
L=4
W=8
nf=2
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
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fixed load: 20 uA, long for 1/f} 2180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=M3C
L=4
W=7.6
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {cmfb load: 1.9 x diode} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 220 0 0 {name=M4C
L=4
W=7.6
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
C {devices/lab_pin.sym} 340 190 0 1 {name=l37 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 300 220 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 340 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cmfb load: 1.9 x diode} 260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 220 0 0 {name=M5
L=2
W=130
nf=13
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
C {devices/lab_pin.sym} 660 250 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 220 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 190 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {source: 13 x 10 uA} 580 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=M6
L=2
W=130
nf=13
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
C {devices/lab_pin.sym} 980 250 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 220 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {source: 13 x 10 uA} 900 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 220 0 0 {name=M7
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 1300 190 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l50 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {gm2 for the 4 pF load} 1220 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 220 0 0 {name=M8
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 1620 190 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l54 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l56 sig_type=std_logic lab=vss}
T {gm2 for the 4 pF load} 1540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 220 0 0 {name=CC1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l57 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l58 sig_type=std_logic lab=outp}
T {miller: 1.37 pF, ugf over 45 MHz} 1860 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 220 0 0 {name=CC2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 190 0 0 {name=l59 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2240 250 0 0 {name=l60 sig_type=std_logic lab=outn}
T {miller: 1.37 pF, ugf over 45 MHz} 2180 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 440 0 0 {name=RZ1
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l61 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 0 470 0 0 {name=l62 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l63 sig_type=std_logic lab=vss}
T {nulling: 2.1 k, zero past p2} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 440 0 0 {name=RZ2
L=8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 410 0 0 {name=l64 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 320 470 0 0 {name=l65 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 300 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {nulling: 2.1 k, zero past p2} 260 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 440 0 0 {name=RS1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 410 0 0 {name=l67 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 640 470 0 0 {name=l68 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 440 0 0 {name=l69 sig_type=std_logic lab=vss}
T {cm sense: 100 k, light dm load} 580 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 440 0 0 {name=RS2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 410 0 0 {name=l70 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 960 470 0 0 {name=l71 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 440 0 0 {name=l72 sig_type=std_logic lab=vss}
T {cm sense: 100 k, light dm load} 900 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 440 0 0 {name=CB1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l73 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l74 sig_type=std_logic lab=mid}
T {sense bypass: 0.2 pF} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 440 0 0 {name=CB2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l75 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l76 sig_type=std_logic lab=mid}
T {sense bypass: 0.2 pF} 1540 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 440 0 0 {name=MC0
L=2
W=20
nf=2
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
C {devices/lab_pin.sym} 1940 470 0 1 {name=l77 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cmfb tail: 20 uA} 1860 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 440 0 0 {name=MC1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l81 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l82 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l83 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 2260 440 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {cmfb pair: 10 uA each} 2180 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MC2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 1 {name=l85 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} -20 660 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 630 0 1 {name=l87 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 20 660 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {cmfb pair: 10 uA each} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 660 0 0 {name=MC3
L=4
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
C {devices/lab_pin.sym} 340 630 0 1 {name=l89 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 300 660 0 0 {name=l90 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 340 690 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cmfb diode: 10 uA} 260 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 660 0 0 {name=MC4
L=4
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
C {devices/lab_pin.sym} 660 630 0 1 {name=l93 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 620 660 0 0 {name=l94 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 660 690 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 660 0 1 {name=l96 sig_type=std_logic lab=vss}
T {matches cmfb diode} 580 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 660 0 0 {name=MS1
L=1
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
C {devices/lab_pin.sym} 980 690 0 1 {name=l97 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 940 660 0 0 {name=l98 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 980 630 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 660 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {start-up: body at vdd keeps it off} 900 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 660 0 0 {name=MS2
L=1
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
C {devices/lab_pin.sym} 1300 690 0 1 {name=l101 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l102 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {start-up: body at vdd keeps it off} 1220 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 660 0 0 {name=ME3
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
C {devices/lab_pin.sym} 1620 690 0 1 {name=l105 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {off: pmos mirror gates high} 1540 705 0 0 0.2 0.2 {}
