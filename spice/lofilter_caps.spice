* lofilter_caps
* the integrating capacitors of both sides, with the wiring of their nets

.subckt lofilter_caps x1_p x1_n a1_p a1_n x2_p x2_n vout_p vout_n vss

* c1 = 22.51 pF as four 52.9 um squares a side
xc1p_0 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1p_1 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1p_2 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1p_3 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1n_0 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1n_1 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1n_2 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc1n_3 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1

* c2 = 45.02 pF as eight of the same squares, so that q tracks the unit ratio
xc2p_0 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_1 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_2 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_3 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_4 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_5 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_6 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2p_7 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_0 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_1 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_2 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_3 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_4 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_5 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_6 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
xc2n_7 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9 mf=1
* wire load estimates outside the drawn core
* the summing nodes run from the core's edge across the capacitor block, about 150 um of metal 2
cw_x1_p x1_p vss 30f
cw_x1_n x1_n vss 30f
cw_x2_p x2_p vss 30f
cw_x2_n x2_n vss 30f
cw_a1_p a1_p vss 40f
cw_a1_n a1_n vss 40f
cw_out_p vout_p vss 50f
cw_out_n vout_n vss 50f
.ends lofilter_caps

