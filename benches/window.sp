lofilter gate-drive window of one unit in each range
* the unit's conductance at vcm is set against r_ref, which is the loop's own target to within the chord error
* each finger on (1) or off (0), wide range first
.param finger_a=1 finger_b=1 finger_c=0

vdd vdd 0 {vdd}
xvcm vcm vwell_p vwell_n vdd 0 lofilter_vcm

* r_ref, four segments as in lofilter_tune, across vcm +- 0.125 v as the loop holds it
vref_top ref_top vcm dc 0.125
vref_bot vcm ref_bot dc 0.125
xrref0 rr1 ref_top 0 sky130_fd_pr__res_high_po_0p69 L=52 mult=1
xrref1 rr2 rr1 0 sky130_fd_pr__res_high_po_0p69 L=52 mult=1
xrref2 rr3 rr2 0 sky130_fd_pr__res_high_po_0p69 L=52 mult=1
xrref3 ref_bot rr3 0 sky130_fd_pr__res_high_po_0p69 L=52 mult=1

* room levels, read on the strings; the followers are left unbiased
xroom vcm vwell_p vwell_n 0 narrow_low narrowest_low narrow_p narrowest_p vdd 0 lofilter_room_ref

* column 0 on, 1 mV across rin_p, every other end at vcm
vunit rin_p1 vcm dc 1m
vcn vcn 0 {vdd}
bvcp vcp 0 v = 2 * v(vcm) - v(vcn)
bvcn_a vcn_a 0 v = {finger_a} * v(vcn)
bvcp_a vcp_a 0 v = {finger_a} * v(vcp) + (1 - {finger_a}) * v(vdd)
bvcn_b vcn_b 0 v = {finger_b} * v(vcn)
bvcp_b vcp_b 0 v = {finger_b} * v(vcp) + (1 - {finger_b}) * v(vdd)
bvcn_c vcn_c 0 v = {finger_c} * v(vcn)
bvcp_c vcp_c 0 v = {finger_c} * v(vcp) + (1 - {finger_c}) * v(vdd)
xcore rin_p1 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcn_a 0 0 0 vcp_a vdd vdd vdd vcn_b 0 0 0 vcp_b vdd vdd vdd vcn_c 0 0 0 vcp_c vdd vdd vdd
+ vcn_a vcp_a vcn_b vcp_b vcn_c vcp_c vcm vcm vcm
+ vwell_p vwell_n vdd 0 lofilter_rcore

.control
.include build/seed/core_devices.spice
set wr_singlescale
set wr_vecnames
set ext = .txt
* thresholds from a conducting finger of column 0, because finger c is narrower than a
foreach index 0 1 2
  set range = wide
  set vth_n = @m.xcore.{$mn_rin_p0a}.msky130_fd_pr__nfet_g5v0d10v5[vth]
  set vth_p = @m.xcore.{$mp_rin_p0a}.msky130_fd_pr__pfet_g5v0d10v5[vth]
  if $index = 1
    set range = narrow
    alterparam finger_b = 0
    reset
  end
  if $index = 2
    set range = narrowest
    set vth_n = @m.xcore.{$mn_rin_p0c}.msky130_fd_pr__nfet_g5v0d10v5[vth]
    set vth_p = @m.xcore.{$mp_rin_p0c}.msky130_fd_pr__pfet_g5v0d10v5[vth]
    alterparam finger_a = 0
    alterparam finger_c = 1
    reset
  end
  op
  let rref_kohm = 0.25 / abs(i(vref_top)) / 1e3
  let vcm_v = v(vcm)
  let vwell_p_v = v(vwell_p)
  let vwell_n_v = v(vwell_n)
  let start = vcm_v + 0.3
  let stop = v(vdd)
  let vdd_v = v(vdd)
  let room_narrow_n_v = v(xroom.narrow_n) - vcm_v
  let room_narrow_p_v = vcm_v - v(narrow_p)
  let room_narrowest_n_v = v(xroom.narrowest_n) - vcm_v
  let room_narrowest_p_v = vcm_v - v(narrowest_p)
  echo "vdd_v = $&vdd_v"
  echo "room_narrow_n_v = $&room_narrow_n_v"
  echo "room_narrow_p_v = $&room_narrow_p_v"
  echo "room_narrowest_n_v = $&room_narrowest_n_v"
  echo "room_narrowest_p_v = $&room_narrowest_p_v"
  echo "rref_kohm = $&rref_kohm"
  echo "vcm_v = $&vcm_v"
  echo "vwell_p_v = $&vwell_p_v"
  echo "vwell_n_v = $&vwell_n_v"
  save vcn i(vunit) $vth_n $vth_p
  dc vcn $&start $&stop 0.005
  let g_us = -i(vunit) / 1m * 1e6
  let vtn = $vth_n
  let vtp = abs($vth_p)
  wrdata window_$range$ext g_us vtn vtp
  destroy all
end
.endc
.end
