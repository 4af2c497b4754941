v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd_dig}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd_dig}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -100 0 0 {name=MP1
L=1
W=0.42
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
C {devices/lab_pin.sym} 270 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l10 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l11 sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MP2
L=1
W=0.42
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
C {devices/lab_pin.sym} 520 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l18 sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l19 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -100 0 0 {name=MP3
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
C {devices/lab_pin.sym} 770 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l26 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l27 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 0 0 0 {name=MN3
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
C {devices/lab_pin.sym} 770 -30 0 1 {name=l29 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 730 0 0 0 {name=l30 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 770 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l34 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {input inverter on vdd_dig} -40 -180 0 0 0.2 0.2 {}
T {weak latch loads, 0.42/1} 210 -180 0 0 0.2 0.2 {}
T {pull-downs win at 1.62 v gate drive} 210 60 0 0 0.2 0.2 {}
T {output buffer, 2x taper} 710 -180 0 0 0.2 0.2 {}
T {vdd_dig detector: nodig rises and clears the latch while vdd_dig is absent, so out comes up low} 210 190 0 0 0.2 0.2 {}
T {two 0.42/20 pull-ups with the gate on vdd_dig keep the static draw under 1 ua} 210 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 300 0 0 {name=MP5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 300 0 0 {name=l42 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 270 330 0 1 {name=l43 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 270 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 450 0 0 {name=MP6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 270 420 0 1 {name=l45 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 230 450 0 0 {name=l46 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 270 480 0 1 {name=l47 sig_type=std_logic lab=nodig}
C {devices/lab_pin.sym} 270 450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 600 0 0 {name=MN5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l49 sig_type=std_logic lab=nodig}
C {devices/lab_pin.sym} 230 600 0 0 {name=l50 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 270 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=MN6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=nodig}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 sig_type=std_logic lab=vss}
