v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {room levels: the vcn at which the next narrower range would settle about 70 mV under the ceiling, read as a fraction of the way from a threshold diode to the rail} 0 -270 0 0 0.2 0.2 {}
T {the nmos string sources into vcm what the pmos string sinks from it, so that vcm carries no dc load} 0 -240 0 0 0.2 0.2 {}
T {followers matched to the ceiling's vcn follower bring the nmos levels to the nmos comparator's input range} 0 -210 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vwell_p}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=vwell_n}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=narrow_low}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=narrowest_low}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=narrow_p}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=narrowest_p}
C {devices/iopin.sym} -300 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RN1 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RN2 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RN3 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RN4 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=narrowest_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RN5 L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=narrowest_n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=rn5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RN6 L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=rn5}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=narrow_n}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RN7 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=narrow_n}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=rn7}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=RN8 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 sig_type=std_logic lab=rn7}
C {devices/lab_pin.sym} 700 30 0 0 {name=l23 sig_type=std_logic lab=rn8}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RN9 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=rn8}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RP1 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l28 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=RP2 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l31 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l32 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=RP3 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l34 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 200 330 0 0 {name=l35 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=RP4 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l37 sig_type=std_logic lab=narrowest_p}
C {devices/lab_pin.sym} 300 330 0 0 {name=l38 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=RP5 L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l40 sig_type=std_logic lab=rp5}
C {devices/lab_pin.sym} 400 330 0 0 {name=l41 sig_type=std_logic lab=narrowest_p}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=RP6 L=340 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 sig_type=std_logic lab=narrow_p}
C {devices/lab_pin.sym} 500 330 0 0 {name=l44 sig_type=std_logic lab=rp5}
C {devices/lab_pin.sym} 480 300 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 300 0 0 {name=RP7 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l46 sig_type=std_logic lab=rp7}
C {devices/lab_pin.sym} 600 330 0 0 {name=l47 sig_type=std_logic lab=narrow_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=RP8 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l49 sig_type=std_logic lab=rp8}
C {devices/lab_pin.sym} 700 330 0 0 {name=l50 sig_type=std_logic lab=rp7}
C {devices/lab_pin.sym} 680 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RP9 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 330 0 0 {name=l53 sig_type=std_logic lab=rp8}
C {devices/lab_pin.sym} 780 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MDN L=11.8 W=0.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l55 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l56 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l58 sig_type=std_logic lab=vwell_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MDP L=11.8 W=2.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l60 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l61 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l62 sig_type=std_logic lab=vwell_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MF3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=narrow_n}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l65 sig_type=std_logic lab=narrow_low}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MN4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l67 sig_type=std_logic lab=narrow_low}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l68 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MF4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l72 sig_type=std_logic lab=narrowest_n}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l73 sig_type=std_logic lab=narrowest_low}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MN5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l75 sig_type=std_logic lab=narrowest_low}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l78 sig_type=std_logic lab=vss}
