v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2 of 5 v devices on vdd_dig: its gates take 5 v, its output swings to vdd_dig only} 0 -180 0 0 0.2 0.2 {}
T {pull-ups wide, with 1.62 v of gate drive against a 1.2 v pmos threshold when cold} 0 -150 0 0 0.2 0.2 {}
T {1.8 v inverter sees vdd_dig levels only} 600 -180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 60 0 0 {name=p4 lab=vdd_dig}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd_dig}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd_dig}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd_dig}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd_dig}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
