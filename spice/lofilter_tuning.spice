* lofilter_tuning
* bias, references, tuning loop and column gates

.subckt lofilter_tuning ibias en unit_en1 unit_en2 unit_en3 vcm vwell_p vwell_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vdd vdd_dig vss

* level shifters
xls_en en en_hv vdd_dig vdd vss lofilter_level_shifter
xls_1 unit_en1 unit_en1_hv vdd_dig vdd vss lofilter_level_shifter
xls_2 unit_en2 unit_en2_hv vdd_dig vdd vss lofilter_level_shifter
xls_3 unit_en3 unit_en3_hv vdd_dig vdd vss lofilter_level_shifter

* bias and references
xbias ibias en_hv ib_a1 ib_a2 ib_tune ib_vcp vdd vss lofilter_bias
xvcm vcm vwell_p vwell_n vdd vss lofilter_vcm

* tuning loop
xtune rep_top rep_mid rep_bot vctl vcm ib_tune en_hv vdd vss lofilter_tune
* the buffers sense at the far end of the gate lines
xvcp vctl vcn vcn vcp vcp vcm ib_vcp en_hv vdd vss lofilter_vcp

* column gates, column 0 follows en
xsw_0 en_hv vcn vcp vcn_0 vcp_0 vdd vss lofilter_gate_switch
xsw_1 unit_en1_hv vcn vcp vcn_1 vcp_1 vdd vss lofilter_gate_switch
xsw_2 unit_en2_hv vcn vcp vcn_2 vcp_2 vdd vss lofilter_gate_switch
xsw_3 unit_en3_hv vcn vcp vcn_3 vcp_3 vdd vss lofilter_gate_switch

* wire load estimates until the block is drawn
cw_vctl vctl vss 30f
cw_ib_tune ib_tune vss 50f
cw_ib_vcp ib_vcp vss 50f
.ends lofilter_tuning
