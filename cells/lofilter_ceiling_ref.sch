v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ceiling levels: 6 x 79 k at about 0.6 ua from each rail, and 75 k more of hysteresis, shorted until hold is asserted} 0 -240 0 0 0.2 0.2 {}
T {matched followers bring vcn and its level down to the nmos comparator's input range} 0 -210 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vcn}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=hold_b}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=vcn_low}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=ceil_low}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=ceil_p}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RC1 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cn1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RC2 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=cn1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=cn2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RC3 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=cn2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=cn3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RC4 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=cn3}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=cn4}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RC5 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=cn4}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=cn5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RC6 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=cn5}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=cn_mid}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RH1 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=cn_mid}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 sig_type=std_logic lab=cn_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 30 0 1 {name=l24 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l26 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MF1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 sig_type=std_logic lab=ceil_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l32 sig_type=std_logic lab=ceil_low}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MN2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l34 sig_type=std_logic lab=ceil_low}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l35 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MF2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l40 sig_type=std_logic lab=vcn_low}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MN3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l42 sig_type=std_logic lab=vcn_low}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l43 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l48 sig_type=std_logic lab=ceil_p}
C {devices/lab_pin.sym} 20 400 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l50 sig_type=std_logic lab=ceil_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l51 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 220 430 0 1 {name=l52 sig_type=std_logic lab=cp_mid}
C {devices/lab_pin.sym} 220 400 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RH2 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l54 sig_type=std_logic lab=ceil_p}
C {devices/lab_pin.sym} 400 430 0 0 {name=l55 sig_type=std_logic lab=cp_mid}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 400 0 0 {name=RC7 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 370 0 0 {name=l57 sig_type=std_logic lab=cp_mid}
C {devices/lab_pin.sym} 500 430 0 0 {name=l58 sig_type=std_logic lab=cp5}
C {devices/lab_pin.sym} 480 400 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RC8 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l60 sig_type=std_logic lab=cp5}
C {devices/lab_pin.sym} 600 430 0 0 {name=l61 sig_type=std_logic lab=cp4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 400 0 0 {name=RC9 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l63 sig_type=std_logic lab=cp4}
C {devices/lab_pin.sym} 700 430 0 0 {name=l64 sig_type=std_logic lab=cp3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=RC10 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l66 sig_type=std_logic lab=cp3}
C {devices/lab_pin.sym} 800 430 0 0 {name=l67 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=RC11 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l69 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 900 430 0 0 {name=l70 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 400 0 0 {name=RC12 L=79 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l72 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 sig_type=std_logic lab=vss}
