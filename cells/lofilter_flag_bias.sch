v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib: 2 ua from lofilter_bias into an nmos diode (w 8), the gate line of every sink} 0 -180 0 0 0.2 0.2 {}
T {pb: 1 ua into a pmos diode (w 8), the gate line of every source} 0 -150 0 0 0.2 0.2 {}
T {both lines parked off while en is low} 600 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=pb}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=vss}
