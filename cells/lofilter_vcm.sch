v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {well divider: 24 x 20.7 um high-po, 10 ua at 5 v} 40 -420 0 0 0.2 0.2 {}
T {vwell_p at 14/24 of vdd, the least offset that keeps the pmos junctions 0.1 v reverse-biased at the slow swing peaks} 40 -390 0 0 0.2 0.2 {}
T {vwell_n at 7/24 of vdd, lower than needed so that vtn meets vtp when cold} 40 -360 0 0 0.2 0.2 {}
T {vcm divider: 4 x 124.2 um high-po, its own 10 ua, so that well junction current cannot lift vcm and starve the op-amp start-up path}  440 -480 0 0 0.2 0.2 {}
T {bypass: 2 x 30x30 mim per tap} 440 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vwell_p}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=vwell_n}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=R1
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 sig_type=std_logic lab=tap_23}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=R2
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l4 sig_type=std_logic lab=tap_23}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 sig_type=std_logic lab=tap_22}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=R3
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l7 sig_type=std_logic lab=tap_22}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l8 sig_type=std_logic lab=tap_21}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R4
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 sig_type=std_logic lab=tap_21}
C {devices/lab_pin.sym} 100 30 0 0 {name=l11 sig_type=std_logic lab=tap_20}
C {devices/lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R5
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l13 sig_type=std_logic lab=tap_20}
C {devices/lab_pin.sym} 100 130 0 0 {name=l14 sig_type=std_logic lab=tap_19}
C {devices/lab_pin.sym} 80 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 200 0 0 {name=R6
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l16 sig_type=std_logic lab=tap_19}
C {devices/lab_pin.sym} 100 230 0 0 {name=l17 sig_type=std_logic lab=tap_18}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R7
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l19 sig_type=std_logic lab=tap_18}
C {devices/lab_pin.sym} 100 330 0 0 {name=l20 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 80 300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=R8
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l22 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 100 430 0 0 {name=l23 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 80 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 500 0 0 {name=R9
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l25 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 100 530 0 0 {name=l26 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 80 500 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 600 0 0 {name=R10
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l28 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 100 630 0 0 {name=l29 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 80 600 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 700 0 0 {name=R11
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l31 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 100 730 0 0 {name=l32 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 80 700 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 800 0 0 {name=R12
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=l34 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 100 830 0 0 {name=l35 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 80 800 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=R13
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l37 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l38 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -200 0 0 {name=R14
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l40 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l41 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -100 0 0 {name=R15
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l43 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l44 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R16
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l46 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 300 30 0 0 {name=l47 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 280 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=R17
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l49 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 300 130 0 0 {name=l50 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 280 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=R18
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l52 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 300 230 0 0 {name=l53 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 280 200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=R19
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l55 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 300 330 0 0 {name=l56 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 280 300 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=R20
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l58 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 300 430 0 0 {name=l59 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 280 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=R21
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l61 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 300 530 0 0 {name=l62 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 280 500 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=R22
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l64 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 300 630 0 0 {name=l65 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=R23
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l67 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 300 730 0 0 {name=l68 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 280 700 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=R24
L=20.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l70 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 300 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 800 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l73 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l75 sig_type=std_logic lab=vwell_p}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 50 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 20 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 80 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 50 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 20 0 0 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 80 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l81 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 700 230 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l83 sig_type=std_logic lab=vwell_n}
C {devices/lab_pin.sym} 800 230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -300 0 0 {name=RM1
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l86 sig_type=std_logic lab=cm_hi}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -200 0 0 {name=RM2
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l88 sig_type=std_logic lab=cm_hi}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l89 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -100 0 0 {name=RM3
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l92 sig_type=std_logic lab=cm_lo}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RM4
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l94 sig_type=std_logic lab=cm_lo}
C {devices/lab_pin.sym} 500 30 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l96 sig_type=std_logic lab=vss}
