v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=rep_top}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=rep_mid}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=rep_bot}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ref_top}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=vctl}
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
T {mirror off when disabled} 660 -90 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pmos mirror off when disabled} 1440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 0 0 0 {name=M8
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
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {feeds pmos reference, 5 uA} 1960 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=M9
L=10
W=80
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 260 0 0 {name=R1
L=125
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 290 0 0 {name=l38 sig_type=std_logic lab=srefa}
C {devices/lab_pin.sym} 440 260 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 260 0 0 {name=R2
L=125
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l40 sig_type=std_logic lab=srefa}
C {devices/lab_pin.sym} 720 290 0 0 {name=l41 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 260 0 0 {name=M10
L=10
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
C {devices/lab_pin.sym} 1000 290 0 1 {name=l43 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 960 260 0 0 {name=l44 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l45 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {i_t 2.5 uA, 0.6 V degeneration, 400 um2 for 0.1% match} 920 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 260 0 0 {name=R3
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l48 sig_type=std_logic lab=st1a}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l49 sig_type=std_logic lab=vss}
T {240 kohm, wide poly for matching} 1180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 260 0 0 {name=R4
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l50 sig_type=std_logic lab=st1a}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l51 sig_type=std_logic lab=st1b}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 260 0 0 {name=R5
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l53 sig_type=std_logic lab=st1b}
C {devices/lab_pin.sym} 1760 290 0 0 {name=l54 sig_type=std_logic lab=st1c}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 260 0 0 {name=R6
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l56 sig_type=std_logic lab=st1c}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l57 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 520 0 0 {name=M11
L=10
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
C {devices/lab_pin.sym} 220 550 0 1 {name=l59 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 180 520 0 0 {name=l60 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 490 0 1 {name=l61 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 220 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 520 0 0 {name=R7
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 490 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 550 0 0 {name=l64 sig_type=std_logic lab=st2a}
C {devices/lab_pin.sym} 440 520 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 520 0 0 {name=R8
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 490 0 0 {name=l66 sig_type=std_logic lab=st2a}
C {devices/lab_pin.sym} 720 550 0 0 {name=l67 sig_type=std_logic lab=st2b}
C {devices/lab_pin.sym} 700 520 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 520 0 0 {name=R9
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 490 0 0 {name=l69 sig_type=std_logic lab=st2b}
C {devices/lab_pin.sym} 980 550 0 0 {name=l70 sig_type=std_logic lab=st2c}
C {devices/lab_pin.sym} 960 520 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 520 0 0 {name=R10
L=256
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l72 sig_type=std_logic lab=st2c}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l73 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 520 0 0 {name=M12
L=10
W=80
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
C {devices/lab_pin.sym} 1520 550 0 1 {name=l75 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l76 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l77 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 520 0 0 {name=R11
L=125
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 490 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 550 0 0 {name=l80 sig_type=std_logic lab=st3a}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 520 0 0 {name=R12
L=125
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l82 sig_type=std_logic lab=st3a}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l83 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 780 0 0 {name=RREF0
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 750 0 0 {name=l85 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 200 810 0 0 {name=l86 sig_type=std_logic lab=rr1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l87 sig_type=std_logic lab=vss}
T {r_ref 100 kohm, 4 segments} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 780 0 0 {name=RREF1
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 750 0 0 {name=l88 sig_type=std_logic lab=rr1}
C {devices/lab_pin.sym} 460 810 0 0 {name=l89 sig_type=std_logic lab=rr2}
C {devices/lab_pin.sym} 440 780 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 780 0 0 {name=RREF2
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 750 0 0 {name=l91 sig_type=std_logic lab=rr2}
C {devices/lab_pin.sym} 720 810 0 0 {name=l92 sig_type=std_logic lab=rr3}
C {devices/lab_pin.sym} 700 780 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 780 0 0 {name=RREF3
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 750 0 0 {name=l94 sig_type=std_logic lab=rr3}
C {devices/lab_pin.sym} 980 810 0 0 {name=l95 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 960 780 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lofilter_tune_ota.sym} 1340 780 0 0 {name=xota}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l97 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l98 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l99 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1240 820 0 0 {name=l100 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l102 sig_type=std_logic lab=vss}
T {error amplifier, its own cell so that its mismatch can be split out} 1180 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1040 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 0 {name=l117 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l118 sig_type=std_logic lab=vz}
T {dominant pole of the loop, 6 x 9.8 pF} 400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1040 0 0 {name=M18
L=4
W=32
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
C {devices/lab_pin.sym} 740 1070 0 1 {name=l119 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l120 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l121 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {servo pair, w/l 8 for tail headroom at slow} 660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 1040 0 0 {name=M19
L=4
W=32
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
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l123 sig_type=std_logic lab=sd2}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l124 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l125 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1040 0 0 {name=M20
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
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l127 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l128 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l130 sig_type=std_logic lab=vss}
T {sink mirror input} 1180 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1040 0 0 {name=M21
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
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l131 sig_type=std_logic lab=sd2}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l132 sig_type=std_logic lab=sd2}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l134 sig_type=std_logic lab=vss}
T {balances the pair} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1040 0 0 {name=M22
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
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l135 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l136 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l138 sig_type=std_logic lab=vss}
T {sink 2 x 2.5 uA} 1700 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 1040 0 0 {name=M23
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
C {devices/lab_pin.sym} 2040 1010 0 1 {name=l139 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l140 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 2040 1070 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 1040 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C2 model=cap_mim_m3_1 W=75 L=75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l143 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l144 sig_type=std_logic lab=vss}
T {servo pole} 140 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1300 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l153 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l154 sig_type=std_logic lab=vz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1300 0 0 {name=C4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1270 0 0 {name=l155 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1240 1330 0 0 {name=l156 sig_type=std_logic lab=vz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=C5 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l157 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l158 sig_type=std_logic lab=vz}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1300 0 0 {name=R13
L=14
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 1270 0 0 {name=l159 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 1760 1330 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l161 sig_type=std_logic lab=vss}
T {zero near the replica pole at fast} 1700 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1300 0 0 {name=C6 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l162 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l163 sig_type=std_logic lab=vz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1560 0 0 {name=C7 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l164 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 200 1590 0 0 {name=l165 sig_type=std_logic lab=vz}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1560 0 0 {name=M26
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
C {devices/lab_pin.sym} 480 1590 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l167 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l168 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l169 sig_type=std_logic lab=rep_bot}
T {clamps the tuning node near vcm + |vtp|: with the replica off the servo lets it rise, both ota inputs follow, and the loop latches with vcn low} 400 1470 0 0 0.2 0.2 {}
