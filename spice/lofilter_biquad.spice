* lofilter_biquad
* tow-thomas biquad, fully differential, with the resistor core and its replica

.subckt lofilter_biquad vin_p vin_n vout_p vout_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en vdd vss

* a1 sums the input and the crossed output, damped by r_q
xa1 x1_n x1_p a1_p a1_n vcm ib_a1 en vdd vss lofilter_opamp

* a2 integrates a1
xa2 x2_n x2_p vout_p vout_n vcm ib_a2 en vdd vss lofilter_opamp

* arrays and replica
xcore vin_p x1_p x1_p a1_p vout_n x1_p a1_p x2_p
+ vin_n x1_n x1_n a1_n vout_p x1_n a1_n x2_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ vwell_p vwell_n vdd vss lofilter_rcore

* c1 = 22.51 pF as four 53.05 um squares a side
xc1p_0 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1p_1 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1p_2 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1p_3 x1_p a1_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1n_0 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1n_1 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1n_2 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc1n_3 x1_n a1_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1

* c2 = 45.02 pF as eight of the same squares, so that q tracks the unit ratio
xc2p_0 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_1 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_2 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_3 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_4 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_5 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_6 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2p_7 x2_p vout_p sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_0 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_1 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_2 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_3 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_4 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_5 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_6 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1
xc2n_7 x2_n vout_n sky130_fd_pr__cap_mim_m3_1 w=53.05 l=53.05 mf=1

* wire load estimates until the core is drawn
* the summing nodes run across the array and the capacitor block, about 300 um of metal 2
cw_x1_p x1_p vss 60f
cw_x1_n x1_n vss 60f
cw_x2_p x2_p vss 60f
cw_x2_n x2_n vss 60f
cw_a1_p a1_p vss 80f
cw_a1_n a1_n vss 80f
cw_out_p vout_p vss 100f
cw_out_n vout_n vss 100f
cw_in_p vin_p vss 40f
cw_in_n vin_n vss 40f
.ends lofilter_biquad
