lofilter ac response at each setting
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

xdut vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_analog
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

.param unit1=0 unit2=0 unit3=0
.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0 ac 0.5
vsig_n sig_n drv_n dc 0 ac -0.5
* en is high for the operating points; in the start-up transients that seed them (start_up = 1)
* it rises at 10 us, after the preset of V_cn and vctl
.param start_up=0
ven en 0 dc {vdd_dig} pulse({start_up > 0.5 ? 0 : vdd_dig} {vdd_dig} 10u 5n 5n 1 2)
vunit1 unit_en1 0 {unit1*vdd_dig}
vunit2 unit_en2 0 {unit2*vdd_dig}
vunit3 unit_en3 0 {unit3*vdd_dig}
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}

.include build/seed/ac_nodesets.spice

.control
.include build/seed/core_devices.spice
set wr_singlescale
set wr_vecnames
.include build/seed/ac_range.spice
set ext = .txt
foreach k 1 2 3 4
  if $k = 2
    alterparam unit1 = 1
  end
  if $k = 3
    alterparam unit2 = 1
  end
  if $k = 4
    alterparam unit3 = 1
  end
  * a column switched on moves its gate lines by volts, so each setting has its own start-up
  if $k > 1
    .include build/seed/ac_again.spice
  end
  op
  * r_ref is four segments from ref_top to the tuning node
  let rref = (v(xdut.rep_bot) - v(xdut.xtuning.ref_top)) / @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
  let c1 = @c.xdut.xbiquad.xcaps.xc1p_0.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_1.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_2.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_3.c1[capacitance]
  let c2 = @c.xdut.xbiquad.xcaps.xc2p_0.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_1.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_2.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_3.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_4.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_5.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_6.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_7.c1[capacitance]
  let rref_kohm = rref / 1e3
  let c_pf = sqrt(c1 * c2) * 1e12
  let vcn = v(xdut.vcn)
  let vcp = v(xdut.vcp)
  echo "rref_kohm_k$k = $&rref_kohm"
  echo "c_pf_k$k = $&c_pf"
  echo "vcn_k$k = $&vcn"
  echo "vcp_k$k = $&vcp"
  * replica chord against one signal unit's small-signal conductance at vcm, same operating point
  let irep = abs(@m.xdut.xtuning.xtune.xm11.msky130_fd_pr__pfet_g5v0d10v5[id])
  let grep = irep / (v(xdut.rep_top) - v(xdut.rep_bot))
  * every finger, an off finger adds nothing
  let gunit = @m.xdut.xbiquad.xcore.{$mn_rin_p0a}.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xbiquad.xcore.{$mp_rin_p0a}.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gunit = gunit + @m.xdut.xbiquad.xcore.{$mn_rin_p0b}.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xbiquad.xcore.{$mp_rin_p0b}.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gunit = gunit + @m.xdut.xbiquad.xcore.{$mn_rin_p0c}.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xbiquad.xcore.{$mp_rin_p0c}.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let rep_unit_pct = 100 * (grep / gunit - 1)
  echo "rep_unit_pct_k$k = $&rep_unit_pct"
  ac dec 50 1k 2meg
  let h = (v(vout_p) - v(vout_n)) / (v(vin_p) - v(vin_n))
  wrdata ac_k$k$ext mag(h)
  destroy all
end
.endc
.end
