v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold reference: one array unit of each type, diode-connected from vcm in its own well} 0 -240 0 0 0.2 0.2 {}
T {floor set here: the diode sits about 0.2 v over its threshold at 0.2 ua, and rf adds 6 x 130 k at 0.2 ua} 0 -210 0 0 0.2 0.2 {}
T {mirror legs at least 2 um wide and 10 um long, since at 0.8 um the narrow-width shift spread the sink from 0.14 to 0.23 ua over corners} 0 -270 0 0 0.2 0.2 {}
T {rh adds the 0.05 v of hysteresis, shorted until hold is asserted} 0 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vwell_p}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=vwell_n}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=hold_b}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=floor_n}
C {devices/opin.sym} -300 160 0 0 {name=p9 lab=floor_p}
C {devices/iopin.sym} -300 180 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP0 L=10 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=floor_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=floor_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=fn_mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RH1 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=floor_n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=fn_mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RF1 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l12 sig_type=std_logic lab=fn_mid}
C {devices/lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RF2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=RF3 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l18 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 700 30 0 0 {name=l19 sig_type=std_logic lab=fn3}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RF4 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=fn3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=fn4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RF5 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l24 sig_type=std_logic lab=fn4}
C {devices/lab_pin.sym} 900 30 0 0 {name=l25 sig_type=std_logic lab=fn5}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RF6 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l27 sig_type=std_logic lab=fn5}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l28 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MND L=11.8 W=0.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l39 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l40 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l42 sig_type=std_logic lab=vwell_n}
T {array unit sizes, source at vcm and body at the array's well} 1450 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 300 0 0 {name=MPD L=11.8 W=2.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l44 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l45 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l46 sig_type=std_logic lab=vwell_p}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 300 0 0 {name=RF7 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l56 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l57 sig_type=std_logic lab=fp5}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=RF8 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l59 sig_type=std_logic lab=fp5}
C {devices/lab_pin.sym} 900 330 0 0 {name=l60 sig_type=std_logic lab=fp4}
C {devices/lab_pin.sym} 880 300 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RF9 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l62 sig_type=std_logic lab=fp4}
C {devices/lab_pin.sym} 800 330 0 0 {name=l63 sig_type=std_logic lab=fp3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=RF10 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l65 sig_type=std_logic lab=fp3}
C {devices/lab_pin.sym} 700 330 0 0 {name=l66 sig_type=std_logic lab=fp2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 300 0 0 {name=RF11 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l68 sig_type=std_logic lab=fp2}
C {devices/lab_pin.sym} 600 330 0 0 {name=l69 sig_type=std_logic lab=fp1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=RF12 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l71 sig_type=std_logic lab=fp1}
C {devices/lab_pin.sym} 500 330 0 0 {name=l72 sig_type=std_logic lab=fp_mid}
C {devices/lab_pin.sym} 480 300 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=RH2 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l74 sig_type=std_logic lab=fp_mid}
C {devices/lab_pin.sym} 400 330 0 0 {name=l75 sig_type=std_logic lab=floor_p}
C {devices/lab_pin.sym} 380 300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l77 sig_type=std_logic lab=fp_mid}
C {devices/lab_pin.sym} 180 300 0 0 {name=l78 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 220 330 0 1 {name=l79 sig_type=std_logic lab=floor_p}
C {devices/lab_pin.sym} 220 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN0 L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l81 sig_type=std_logic lab=floor_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l82 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l84 sig_type=std_logic lab=vss}
