v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched followers on the tuning ota's inputs, gates only, so the loop sees no current} 0 -240 0 0 0.2 0.2 {}
T {window: 24 k of high-po at about 0.6 ua gives 15 mV, which scales with the poly like i_t r_ref} 0 -210 0 0 0.2 0.2 {}
T {followers 20/10, 0.6 mV of mismatch each; the follower's gain bootstraps most of the gate capacitance} 0 -180 0 0 0.2 0.2 {}
T {sinks 8/16 for about 0.7% of current mismatch, which moves the edge by under 0.5 mV} 0 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ref_top}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=rep_top}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=ref_low}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=ref_lower}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=rep_low}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=rep_lower}
C {devices/iopin.sym} -300 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MF1 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ref_low}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 150 0 0 {name=RW1 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l5 sig_type=std_logic lab=ref_low}
C {devices/lab_pin.sym} 0 180 0 0 {name=l6 sig_type=std_logic lab=ref_lower}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN1 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 sig_type=std_logic lab=ref_lower}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MF2 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=rep_low}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 150 0 0 {name=RW2 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l16 sig_type=std_logic lab=rep_low}
C {devices/lab_pin.sym} 300 180 0 0 {name=l17 sig_type=std_logic lab=rep_lower}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN2 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l19 sig_type=std_logic lab=rep_lower}
C {devices/lab_pin.sym} 280 300 0 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l22 sig_type=std_logic lab=vss}
