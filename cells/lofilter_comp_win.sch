v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window comparator, out high when inp > inn} 0 -180 0 0 0.2 0.2 {}
T {0.5 ua tail from the 1 ua pb diode (w 8)} 0 -150 0 0 0.2 0.2 {}
T {pair 40/4, about 1 mV of offset each, weak inversion for the most gm} 0 -120 0 0 0.2 0.2 {}
T {second stage 2x the load's w/l so that it balances at 0.5 ua} 800 -150 0 0 0.2 0.2 {}
T {m6 4/4: o1 swings volts, so a larger gate slows the flag, and a smaller one let the enable surge on o1 flip it at slow} 800 -180 0 0 0.2 0.2 {}
T {loads 4/8, 1.5 mV each at about half the pair's gm, small enough for a fast mirror pole} 300 120 0 0 0.2 0.2 {}
T {o1 pulled low and out2 high when en is low, so out is low} 800 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=en_b}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=o_d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=o_d}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=o_d}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=o_d}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l31 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=vss}
