* lofilter_analog
* the whole filter without its control logic

.subckt lofilter_analog vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 vdd vdd_dig vss

xtuning ibias en unit_en1 unit_en2 unit_en3 vcm vwell_p vwell_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vdd vdd_dig vss lofilter_tuning

xbiquad vin_p vin_n vout_p vout_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv vdd vss lofilter_biquad

* wire load estimates until the core is drawn
* gate lines run the length of the core, about 400 um each
cw_vcn vcn vss 80f
cw_vcp vcp vss 80f
cw_vcn_0 vcn_0 vss 80f
cw_vcn_1 vcn_1 vss 80f
cw_vcn_2 vcn_2 vss 80f
cw_vcn_3 vcn_3 vss 80f
cw_vcp_0 vcp_0 vss 80f
cw_vcp_1 vcp_1 vss 80f
cw_vcp_2 vcp_2 vss 80f
cw_vcp_3 vcp_3 vss 80f
cw_rep_top rep_top vss 30f
cw_rep_mid rep_mid vss 30f
cw_rep_bot rep_bot vss 30f
cw_vcm vcm vss 100f
cw_vwell_p vwell_p vss 100f
cw_vwell_n vwell_n vss 100f
cw_ib_a1 ib_a1 vss 50f
cw_ib_a2 ib_a2 vss 50f
cw_en en_hv vss 50f
.ends lofilter_analog
