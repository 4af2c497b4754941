* lofilter_analog
* the whole filter without its control logic

.subckt lofilter_analog vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig vss

* the loop-break ports of both levels are joined here: vctl, the servo input, the buffer senses,
* each op-amp's outputs and the far ends of r_fb
xtuning ibias en unit_en1 unit_en2 unit_en3 narrow narrowest vcm vwell_p vwell_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn vcp vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl vctl rep_mid vcn vcp ceiling floor room_narrow room_narrowest settled bias_good
+ vdd vdd_dig vss lofilter_tuning

xbiquad vin_p vin_n vout_p vout_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv a1_p a1_n a1_p a1_n vout_p vout_n vout_p vout_n vdd vss lofilter_biquad

.ends lofilter_analog
