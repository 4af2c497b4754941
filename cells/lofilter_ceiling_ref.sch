v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ceiling levels: a res_high_po divider of vdd, 1/30 of vdd from each rail, so that the trip follows neither the poly corner nor temperature} 0 -240 0 0 0.2 0.2 {}
T {matched followers bring vcn and its level down to the nmos comparator's input range} 0 -210 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vcn}
C {devices/ipin.sym} -300 20 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=vcn_low}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=ceil_low}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=ceil_p}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RC1 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RM1 L=553 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RM2 L=553 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RM3 L=553 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RM4 L=553 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=ceil_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RC2 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=ceil_p}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MF1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=ceil_low}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l23 sig_type=std_logic lab=ceil_low}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MF2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=vcn_low}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MN3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l31 sig_type=std_logic lab=vcn_low}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l32 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l34 sig_type=std_logic lab=vss}
