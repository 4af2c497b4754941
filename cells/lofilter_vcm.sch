v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider: 8 x 62 um high-po, 10 ua at 5 v} 40 -420 0 0 0.2 0.2 {}
T {wells at 3/8 and 5/8 of vdd, 0.56 v offset at 4.5 v} 40 -390 0 0 0.2 0.2 {}
T {bypass: 2 x 30x30 mim per tap} 440 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vwell_p}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=vwell_n}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=R1
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 sig_type=std_logic lab=top_1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=R2
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l4 sig_type=std_logic lab=top_1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 sig_type=std_logic lab=top_2}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=R3
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l7 sig_type=std_logic lab=top_2}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l8 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R4
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 100 30 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R5
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 100 130 0 0 {name=l14 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 80 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 200 0 0 {name=R6
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l16 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 100 230 0 0 {name=l17 sig_type=std_logic lab=bottom_2}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R7
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l19 sig_type=std_logic lab=bottom_2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l20 sig_type=std_logic lab=bottom_1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=R8
L=62
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l22 sig_type=std_logic lab=bottom_1}
C {devices/lab_pin.sym} 100 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l25 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l27 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 50 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 80 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 50 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 20 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 80 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l33 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 400 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l35 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 500 230 0 0 {name=l36 sig_type=std_logic lab=vss}
