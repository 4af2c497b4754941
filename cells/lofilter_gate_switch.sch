v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=narrow}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=narrowest}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vcn}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=vcp}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vcn_a}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=vcp_a}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=vcn_b}
C {devices/iopin.sym} -300 -140 0 0 {name=p9 lab=vcp_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p10 lab=vcn_c}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vcp_c}
C {devices/iopin.sym} -300 -80 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -100 0 0 {name=MP2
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
C {devices/lab_pin.sym} -480 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l10 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l11 sig_type=std_logic lab=narrowest_b}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} -480 -30 0 1 {name=l13 sig_type=std_logic lab=narrowest_b}
C {devices/lab_pin.sym} -520 0 0 0 {name=l14 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} -480 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MP5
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 350 0 0 {name=MP6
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l21 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 350 0 0 {name=l22 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 20 380 0 1 {name=l23 sig_type=std_logic lab=nor_low}
C {devices/lab_pin.sym} 20 350 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=MP8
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
C {devices/lab_pin.sym} 20 420 0 1 {name=l25 sig_type=std_logic lab=nor_low}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} 20 480 0 1 {name=l27 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 20 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 550 0 0 {name=MN5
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
C {devices/lab_pin.sym} 20 520 0 1 {name=l29 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} -20 550 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 580 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 650 0 0 {name=MN6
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l33 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} -20 650 0 0 {name=l34 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 20 680 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 750 0 0 {name=MN8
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
C {devices/lab_pin.sym} 20 720 0 1 {name=l37 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} -20 750 0 0 {name=l38 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} 20 780 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MP7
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 20 930 0 1 {name=l43 sig_type=std_logic lab=wide_b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MN7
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l45 sig_type=std_logic lab=wide_b}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 250 0 0 {name=MP3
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
C {devices/lab_pin.sym} -480 220 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 250 0 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -480 280 0 1 {name=l51 sig_type=std_logic lab=a_mid}
C {devices/lab_pin.sym} -480 250 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 350 0 0 {name=MP4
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
C {devices/lab_pin.sym} -480 320 0 1 {name=l53 sig_type=std_logic lab=a_mid}
C {devices/lab_pin.sym} -520 350 0 0 {name=l54 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} -480 380 0 1 {name=l55 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} -480 350 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 450 0 0 {name=MN3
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
C {devices/lab_pin.sym} -480 420 0 1 {name=l57 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} -520 450 0 0 {name=l58 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -480 480 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 450 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 550 0 0 {name=MN4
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
C {devices/lab_pin.sym} -480 520 0 1 {name=l61 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} -520 550 0 0 {name=l62 sig_type=std_logic lab=narrowest}
C {devices/lab_pin.sym} -480 580 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 700 0 0 {name=MP9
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
C {devices/lab_pin.sym} -480 670 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 700 0 0 {name=l66 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} -480 730 0 1 {name=l67 sig_type=std_logic lab=off_a}
C {devices/lab_pin.sym} -480 700 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 800 0 0 {name=MN9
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
C {devices/lab_pin.sym} -480 770 0 1 {name=l69 sig_type=std_logic lab=off_a}
C {devices/lab_pin.sym} -520 800 0 0 {name=l70 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} -480 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 250 0 0 {name=MP13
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
C {devices/lab_pin.sym} -980 220 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 250 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -980 280 0 1 {name=l75 sig_type=std_logic lab=c_mid}
C {devices/lab_pin.sym} -980 250 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 350 0 0 {name=MP14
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
C {devices/lab_pin.sym} -980 320 0 1 {name=l77 sig_type=std_logic lab=c_mid}
C {devices/lab_pin.sym} -1020 350 0 0 {name=l78 sig_type=std_logic lab=narrowest_b}
C {devices/lab_pin.sym} -980 380 0 1 {name=l79 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} -980 350 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 450 0 0 {name=MN13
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
C {devices/lab_pin.sym} -980 420 0 1 {name=l81 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} -1020 450 0 0 {name=l82 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -980 480 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 450 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 550 0 0 {name=MN14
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
C {devices/lab_pin.sym} -980 520 0 1 {name=l85 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} -1020 550 0 0 {name=l86 sig_type=std_logic lab=narrowest_b}
C {devices/lab_pin.sym} -980 580 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 700 0 0 {name=MP15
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
C {devices/lab_pin.sym} -980 670 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 700 0 0 {name=l90 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} -980 730 0 1 {name=l91 sig_type=std_logic lab=off_c}
C {devices/lab_pin.sym} -980 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 800 0 0 {name=MN15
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
C {devices/lab_pin.sym} -980 770 0 1 {name=l93 sig_type=std_logic lab=off_c}
C {devices/lab_pin.sym} -1020 800 0 0 {name=l94 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} -980 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -100 0 0 {name=MP10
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
C {devices/lab_pin.sym} 270 -130 0 1 {name=l97 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l98 sig_type=std_logic lab=off_a}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l99 sig_type=std_logic lab=vcn_a}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 0 0 0 {name=MN10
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
C {devices/lab_pin.sym} 270 -30 0 1 {name=l101 sig_type=std_logic lab=vcn_a}
C {devices/lab_pin.sym} 230 0 0 0 {name=l102 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} 270 30 0 1 {name=l103 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 270 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 150 0 0 {name=MN11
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
C {devices/lab_pin.sym} 270 120 0 1 {name=l105 sig_type=std_logic lab=vcn_a}
C {devices/lab_pin.sym} 230 150 0 0 {name=l106 sig_type=std_logic lab=off_a}
C {devices/lab_pin.sym} 270 180 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 150 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MN12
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l109 sig_type=std_logic lab=vcp_a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l110 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} 520 30 0 1 {name=l111 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MP11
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
C {devices/lab_pin.sym} 520 -130 0 1 {name=l113 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l114 sig_type=std_logic lab=off_a}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l115 sig_type=std_logic lab=vcp_a}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 150 0 0 {name=MP12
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
C {devices/lab_pin.sym} 520 120 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 150 0 0 {name=l118 sig_type=std_logic lab=on_a}
C {devices/lab_pin.sym} 520 180 0 1 {name=l119 sig_type=std_logic lab=vcp_a}
C {devices/lab_pin.sym} 520 150 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MP20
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l121 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l122 sig_type=std_logic lab=wide_b}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l123 sig_type=std_logic lab=vcn_b}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN20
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l125 sig_type=std_logic lab=vcn_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l126 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l127 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=MN21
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
C {devices/lab_pin.sym} 1020 120 0 1 {name=l129 sig_type=std_logic lab=vcn_b}
C {devices/lab_pin.sym} 980 150 0 0 {name=l130 sig_type=std_logic lab=wide_b}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 0 0 0 {name=MN22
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
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l133 sig_type=std_logic lab=vcp_b}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l134 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l135 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 -100 0 0 {name=MP21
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
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l137 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l138 sig_type=std_logic lab=wide_b}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l139 sig_type=std_logic lab=vcp_b}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 150 0 0 {name=MP22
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
C {devices/lab_pin.sym} 1270 120 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 150 0 0 {name=l142 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1270 180 0 1 {name=l143 sig_type=std_logic lab=vcp_b}
C {devices/lab_pin.sym} 1270 150 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 -100 0 0 {name=MP30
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
C {devices/lab_pin.sym} 1770 -130 0 1 {name=l145 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l146 sig_type=std_logic lab=off_c}
C {devices/lab_pin.sym} 1770 -70 0 1 {name=l147 sig_type=std_logic lab=vcn_c}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 0 0 0 {name=MN30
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
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l149 sig_type=std_logic lab=vcn_c}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l150 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l151 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 150 0 0 {name=MN31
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
C {devices/lab_pin.sym} 1770 120 0 1 {name=l153 sig_type=std_logic lab=vcn_c}
C {devices/lab_pin.sym} 1730 150 0 0 {name=l154 sig_type=std_logic lab=off_c}
C {devices/lab_pin.sym} 1770 180 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MN32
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l157 sig_type=std_logic lab=vcp_c}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l158 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l159 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -100 0 0 {name=MP31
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
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l161 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l162 sig_type=std_logic lab=off_c}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l163 sig_type=std_logic lab=vcp_c}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 150 0 0 {name=MP32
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
C {devices/lab_pin.sym} 2020 120 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l166 sig_type=std_logic lab=on_c}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l167 sig_type=std_logic lab=vcp_c}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {inverters for en_b and narrowest_b, minimum length} -540 -180 0 0 0.2 0.2 {}
T {finger a on when en is high and narrowest is low} -540 170 0 0 0.2 0.2 {}
T {finger c on when en and narrowest are high} -1040 170 0 0 0.2 0.2 {}
T {finger b on when en is high and narrow and narrowest are low} -40 170 0 0 0.2 0.2 {}
T {finger a: vcn and vcp pass gates, off to the rails} 210 -180 0 0 0.2 0.2 {}
T {finger b: the same, driven from wide} 960 -180 0 0 0.2 0.2 {}
T {finger c: the same, driven from on_c} 1710 -180 0 0 0.2 0.2 {}
