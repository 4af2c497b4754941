* lofilter_biquad
* tow-thomas biquad, fully differential, with the resistor core and its replica

.subckt lofilter_biquad vin_p vin_n vout_p vout_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en a1_drive_p a1_drive_n a1_p a1_n vout_drive_p vout_drive_n fb_p fb_n vdd vss

* each op-amp drives its outputs through a pair of ports, which lofilter_analog joins to the loads,
* and the far ends of r_fb are a pair of their own, so a bench can open the outer loop
* a1 sums the input and the crossed output, damped by r_q
xa1 x1_n x1_p a1_drive_p a1_drive_n a1_p a1_n vcm ib_a1 en vdd vss lofilter_opamp

* a2 integrates a1
xa2 x2_n x2_p vout_drive_p vout_drive_n vout_p vout_n vcm ib_a2 en vdd vss lofilter_opamp

* integrating capacitors
xcaps x1_p x1_n a1_p a1_n x2_p x2_n vout_p vout_n vss lofilter_caps

* arrays and replica
xcore vin_p x1_p x1_p a1_p fb_n x1_p a1_p x2_p
+ vin_n x1_n x1_n a1_n fb_p x1_n a1_n x2_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vwell_p vwell_n vdd vss lofilter_rcore

* input wiring from the pins to the core's edge
cw_in_p vin_p vss 40f
cw_in_n vin_n vss 40f
.ends lofilter_biquad
