* lofilter_tuning
* bias, references, tuning loop and column gates
* the four loops of the tuning path come out as pairs of ports, which lofilter_analog joins

.subckt lofilter_tuning ibias en unit_en1 unit_en2 unit_en3 narrow narrowest vcm vwell_p vwell_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn vcp vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl_ota vctl_buf servo_mid vcn_sense vcp_sense ceiling floor room_narrow room_narrowest
+ settled bias_good vdd vdd_dig vss

* level shifters
xls_en en en_hv vdd_dig vdd vss lofilter_level_shifter
xls_1 unit_en1 unit_en1_hv vdd_dig vdd vss lofilter_level_shifter
xls_2 unit_en2 unit_en2_hv vdd_dig vdd vss lofilter_level_shifter
xls_3 unit_en3 unit_en3_hv vdd_dig vdd vss lofilter_level_shifter
xls_narrow narrow narrow_hv vdd_dig vdd vss lofilter_level_shifter
xls_narrowest narrowest narrowest_hv vdd_dig vdd vss lofilter_level_shifter

* bias and references
xbias ibias en_hv ib_a1 ib_a2 ib_tune ib_vcp ib_flags bias_ok vdd vss lofilter_bias
xvcm vcm vwell_p vwell_n vdd vss lofilter_vcm

* tuning loop
xtune rep_top servo_mid rep_bot ref_top vctl_ota vcm ib_tune en_hv vdd vss lofilter_tune
xvcp vctl_buf vcn vcn_sense vcp vcp_sense vcm ib_vcp en_hv vdd vss lofilter_vcp

* range, settled and bias-good flags at vdd_dig levels
xflags vcn vcp vcm vwell_p vwell_n rep_top ref_top ib_flags bias_ok en_hv
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig vss lofilter_flags

* column gates, column 0 follows en
xsw_0 en_hv narrow_hv narrowest_hv vcn vcp vcn_0a vcp_0a vcn_0b vcp_0b vcn_0c vcp_0c vdd vss lofilter_gate_switch
xsw_1 unit_en1_hv narrow_hv narrowest_hv vcn vcp vcn_1a vcp_1a vcn_1b vcp_1b vcn_1c vcp_1c vdd vss lofilter_gate_switch
xsw_2 unit_en2_hv narrow_hv narrowest_hv vcn vcp vcn_2a vcp_2a vcn_2b vcp_2b vcn_2c vcp_2c vdd vss lofilter_gate_switch
xsw_3 unit_en3_hv narrow_hv narrowest_hv vcn vcp vcn_3a vcp_3a vcn_3b vcp_3b vcn_3c vcp_3c vdd vss lofilter_gate_switch

* replica fingers follow the range alone
xsw_rep vdd narrow_hv narrowest_hv vcn vcp vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc vdd vss lofilter_gate_switch

* wire load estimates outside the drawn core
* gate lines from the switches to the core's edge, about 50 um each, and vcn and vcp across the switches
cw_vcn vcn vss 80f
cw_vcp vcp vss 80f
cw_vcn_0a vcn_0a vss 10f
cw_vcn_1a vcn_1a vss 10f
cw_vcn_2a vcn_2a vss 10f
cw_vcn_3a vcn_3a vss 10f
cw_vcn_0b vcn_0b vss 10f
cw_vcn_1b vcn_1b vss 10f
cw_vcn_2b vcn_2b vss 10f
cw_vcn_3b vcn_3b vss 10f
cw_vcp_0a vcp_0a vss 10f
cw_vcp_1a vcp_1a vss 10f
cw_vcp_2a vcp_2a vss 10f
cw_vcp_3a vcp_3a vss 10f
cw_vcp_0b vcp_0b vss 10f
cw_vcp_1b vcp_1b vss 10f
cw_vcp_2b vcp_2b vss 10f
cw_vcp_3b vcp_3b vss 10f
cw_vcn_0c vcn_0c vss 10f
cw_vcn_1c vcn_1c vss 10f
cw_vcn_2c vcn_2c vss 10f
cw_vcn_3c vcn_3c vss 10f
cw_vcp_0c vcp_0c vss 10f
cw_vcp_1c vcp_1c vss 10f
cw_vcp_2c vcp_2c vss 10f
cw_vcp_3c vcp_3c vss 10f
cw_vcn_ra vcn_ra vss 10f
cw_vcp_ra vcp_ra vss 10f
cw_vcn_rb vcn_rb vss 10f
cw_vcp_rb vcp_rb vss 10f
cw_vcn_rc vcn_rc vss 10f
cw_vcp_rc vcp_rc vss 10f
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
cw_narrow narrow_hv vss 50f
cw_narrowest narrowest_hv vss 50f
cw_vctl vctl_ota vss 30f
cw_ib_tune ib_tune vss 50f
cw_ib_vcp ib_vcp vss 50f
cw_ib_flags ib_flags vss 50f
.ends lofilter_tuning
