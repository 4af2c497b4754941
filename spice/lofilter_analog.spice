* lofilter_analog
* the whole filter without its control logic

.subckt lofilter_analog vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3
+ ceiling floor settled bias_good vdd vdd_dig vss

* the loop-break ports of both levels are joined here: vctl, the servo input, the buffer senses,
* each op-amp's outputs and the far ends of r_fb
xtuning ibias en unit_en1 unit_en2 unit_en3 vcm vwell_p vwell_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl vctl rep_mid vcn vcp ceiling floor settled bias_good vdd vdd_dig vss lofilter_tuning

xbiquad vin_p vin_n vout_p vout_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv a1_p a1_n a1_p a1_n vout_p vout_n vout_p vout_n vdd vss lofilter_biquad

.ends lofilter_analog
