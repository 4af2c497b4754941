* lofilter_tuning
* bias, references, tuning loop and column gates
* the four loops of the tuning path come out as pairs of ports, which lofilter_analog joins

.subckt lofilter_tuning ibias en unit_en1 unit_en2 unit_en3 vcm vwell_p vwell_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl_ota vctl_buf servo_mid vcn_sense vcp_sense vdd vdd_dig vss

* level shifters
xls_en en en_hv vdd_dig vdd vss lofilter_level_shifter
xls_1 unit_en1 unit_en1_hv vdd_dig vdd vss lofilter_level_shifter
xls_2 unit_en2 unit_en2_hv vdd_dig vdd vss lofilter_level_shifter
xls_3 unit_en3 unit_en3_hv vdd_dig vdd vss lofilter_level_shifter

* bias and references
xbias ibias en_hv ib_a1 ib_a2 ib_tune ib_vcp vdd vss lofilter_bias
xvcm vcm vwell_p vwell_n vdd vss lofilter_vcm

* tuning loop
xtune rep_top servo_mid rep_bot ref_top vctl_ota vcm ib_tune en_hv vdd vss lofilter_tune
xvcp vctl_buf vcn vcn_sense vcp vcp_sense vcm ib_vcp en_hv vdd vss lofilter_vcp

* column gates, column 0 follows en
xsw_0 en_hv vcn vcp vcn_0 vcp_0 vdd vss lofilter_gate_switch
xsw_1 unit_en1_hv vcn vcp vcn_1 vcp_1 vdd vss lofilter_gate_switch
xsw_2 unit_en2_hv vcn vcp vcn_2 vcp_2 vdd vss lofilter_gate_switch
xsw_3 unit_en3_hv vcn vcp vcn_3 vcp_3 vdd vss lofilter_gate_switch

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
cw_ref_top ref_top vss 30f
cw_vcm vcm vss 100f
cw_vwell_p vwell_p vss 100f
cw_vwell_n vwell_n vss 100f
cw_ib_a1 ib_a1 vss 50f
cw_ib_a2 ib_a2 vss 50f
cw_en en_hv vss 50f
cw_vctl vctl_ota vss 30f
cw_ib_tune ib_tune vss 50f
cw_ib_vcp ib_vcp vss 50f
.ends lofilter_tuning
