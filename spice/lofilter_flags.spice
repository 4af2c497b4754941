* lofilter_flags
* range comparators, room comparators, settled window and bias-good, level-shifted down to vdd_dig

.subckt lofilter_flags vcn vcp vcm vwell_p vwell_n rep_top ref_top ib_flags bias_ok en_hv
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig vss

xbias ib_flags en_hv pb en_b vdd vss lofilter_flag_bias

* floor: either array device's overdrive at vcm against the threshold reference
* its reference is held at the trip side, without hysteresis, because the latch stopped gmin
* stepping in the static benches at fast; the logic counts the floor only once settled and for
* four clocks
xref vcm vwell_p vwell_n pb ib_flags vss vdd floor_n floor_p vdd vss lofilter_vt_ref
xfloor_n floor_n vcn floor_a ib_flags en_hv vdd vss lofilter_comp_n
xfloor_p vcp floor_p floor_c pb en_hv en_b vdd vss lofilter_comp_p
xfloor_or floor_a floor_c floor_hv floor_b vdd vss lofilter_flag_or

* ceiling: vcn within vdd/30 of vdd or vcp within vdd/30 of vss
* no hysteresis: vcn starts at vdd after every enable, so a release point below the trip kept the
* flag set in a range that settles between the two, and the latch stopped gmin stepping in the
* static benches; the logic's persistence and the room levels' distance under the trip stand in for it
xceil_ref vcn ib_flags vcn_low ceil_low ceil_p vdd vss lofilter_ceiling_ref
xceil_n vcn_low ceil_low ceiling_a ib_flags en_hv vdd vss lofilter_comp_n
xceil_p ceil_p vcp ceiling_c pb en_hv en_b vdd vss lofilter_comp_p
xceil_or ceiling_a ceiling_c ceiling_raw ceiling_raw_b vdd vss lofilter_flag_or

* vcn starts at vdd after every enable, so the raw ceiling is also set while it slews down in a
* legal range; it is masked while the replica is more conductive than r_ref (mask)
xceil_mask ceiling_raw_b mask ceiling_masked ceiling_hv vdd vss lofilter_flag_or

* room: vcn far enough under the ceiling that the next narrower range would settle under it,
* predicted from each device's own threshold, so room needs both sides clear
xroom_ref vcm vwell_p vwell_n ib_flags narrow_low narrowest_low narrow_p narrowest_p vdd vss lofilter_room_ref
xroom_wn vcn_low narrow_low narrow_over_n ib_flags en_hv vdd vss lofilter_comp_n
xroom_wp narrow_p vcp narrow_over_p pb en_hv en_b vdd vss lofilter_comp_p
xroom_w narrow_over_n narrow_over_p narrow_over room_narrow_hv vdd vss lofilter_flag_or
xroom_nn vcn_low narrowest_low narrowest_over_n ib_flags en_hv vdd vss lofilter_comp_n
xroom_np narrowest_p vcp narrowest_over_p pb en_hv en_b vdd vss lofilter_comp_p
xroom_n narrowest_over_n narrowest_over_p narrowest_over room_narrowest_hv vdd vss lofilter_flag_or

* settled: rep_top within the window about ref_top
* each comparator asserts rep_top on the inner side of its edge, because its output is held low
* while en is low; the mask and settled then wait after an enable until both have decided
xwin ref_top rep_top ib_flags ref_low ref_lower rep_low rep_lower vdd vss lofilter_window
xwin_lo rep_low ref_lower inside_low pb en_hv en_b vdd vss lofilter_comp_win
xwin_hi ref_low rep_lower inside_high pb en_hv en_b vdd vss lofilter_comp_win
xwin_lo_inv inside_low inside_low inside_low_buf mask vdd vss lofilter_flag_or
xwin_hi_inv inside_high inside_high inside_high_buf outside_high vdd vss lofilter_flag_or
xwin_or mask outside_high outside settled_hv vdd vss lofilter_flag_or

* down to vdd_dig, low while en is low
xls_ceiling ceiling_hv en_hv ceiling vdd_dig vss lofilter_level_down
xls_floor floor_hv en_hv floor vdd_dig vss lofilter_level_down
xls_room_narrow room_narrow_hv en_hv room_narrow vdd_dig vss lofilter_level_down
xls_room_narrowest room_narrowest_hv en_hv room_narrowest vdd_dig vss lofilter_level_down
xls_settled settled_hv en_hv settled vdd_dig vss lofilter_level_down
xls_bias bias_ok en_hv bias_good vdd_dig vss lofilter_level_down

* wire load estimates
cw_pb pb vss 30f
cw_ib ib_flags vss 30f
cw_floor_n floor_n vss 10f
cw_floor_p floor_p vss 10f
cw_ceil_low ceil_low vss 10f
cw_vcn_low vcn_low vss 10f
cw_ceil_p ceil_p vss 10f
cw_narrow_low narrow_low vss 10f
cw_narrowest_low narrowest_low vss 10f
cw_narrow_p narrow_p vss 10f
cw_narrowest_p narrowest_p vss 10f
cw_room_narrow_hv room_narrow_hv vss 10f
cw_room_narrowest_hv room_narrowest_hv vss 10f
cw_ref_low ref_low vss 10f
cw_rep_low rep_low vss 10f
cw_ref_lower ref_lower vss 10f
cw_rep_lower rep_lower vss 10f
cw_floor_hv floor_hv vss 10f
cw_ceiling_raw ceiling_raw vss 10f
cw_ceiling_hv ceiling_hv vss 10f
cw_mask mask vss 10f
cw_settled_hv settled_hv vss 10f
.ends lofilter_flags
