lofilter flags and bias-good under mismatch: trip points of one sample from dc sweeps
.include spice/lofilter_flags.spice

* one transient in phases, because the V_cn driver's dc solution does not hold from one point of a
* dc sweep to the next and every point falls back on gmin stepping; each trip is crossed up and down
* and the two crossings are averaged, which takes out the comparators' delay on the ramp
*   10 to 650 us     rep_top from 40 mv under ref_top to 40 mv over and back, for the settled window
*   660 to 1260 us   vcn from 1 v over vcm to vdd and back, vcp mirrored, for the floor, room and ceiling
*   1270 to 1300 us  vctl at vdd, the V_cn driver and the V_cp stage railed
*   1310 to 1610 us  vdd from 3.4 v to 4.9 v and back at 10 mv/us with the host's sink at 10 ua
*   1620 to 1920 us  the same with 9 ua
* supplies, the host's bias sink and en through the up level shifter as in lofilter_tuning
vdd vdd 0 pwl(0 {vdd} 1305u {vdd} 1310u 3.4 1460u 4.9 1610u 3.4 1620u 3.4 1770u 4.9 1920u 3.4)
vdd_dig vdd_dig 0 {vdd_dig}
ibias ibias 0 pwl(0 10u 1612u 10u 1613u 9u)
rbias ibias 0 10meg
ven en_src 0 {vdd_dig}
ren en_src en 1k
xls_en en en_hv vdd_dig vdd 0 lofilter_level_shifter
xbias ibias en_hv ib_a1 ib_a2 ib_tune ib_vcp ib_flags bias_ok vdd 0 lofilter_bias
xvcm vcm vwell_p vwell_n vdd 0 lofilter_vcm
cvcm vcm 0 10p

* the other blocks on the bias, as diodes
xd1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 ib_tune ib_tune 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the V_cn driver and V_cp stage on gate lines of their own, vctl through the tuning ota's output
* resistance; the flags read vcn and vcp from a source, and the railed driver is compared with their
* trips sample by sample
vctl vctl_src 0 pwl(0 0 1270u 0 1271u {vdd} 1300u {vdd} 1301u 0)
rctl vctl_src vctl 100k
xvcp vctl vcn_driver vcn_driver vcp_driver vcp_driver vcm ib_vcp en_hv vdd 0 lofilter_vcp
cvcn_driver vcn_driver 0 2p
cvcp_driver vcp_driver 0 2p

* vcn from 1 v over vcm to 10 mv under vdd, vcp mirrored about vcm as lofilter_vcp makes it
vsweep vcn_src vcm pwl(0 1.0 660u 1.0 960u {vdd / 2 - 0.01} 1260u 1.0)
rvcn vcn_src vcn 1k
evcp vcp_src 0 vol='2 * v(vcm) - v(vcn_src)'
rvcp vcp_src vcp 1k
cvcn vcn 0 0.5p
cvcp vcp 0 0.5p

* tuning ota inputs: ref_top 0.125 v over vcm and rep_top about it, through r_ref-like impedances
vref ref_src vcm 0.125
rref ref_src ref_top 50k
vwin rep_src ref_src pwl(0 -0.04 10u -0.04 330u 0.04 650u -0.04)
rrep rep_src rep_top 50k

xflags vcn vcp vcm vwell_p vwell_n rep_top ref_top ib_flags bias_ok en_hv
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_flags
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

.control
set num_threads=1
save vdd vdd_dig vcm vcn vcp rep_top ref_top vcn_driver vcp_driver bias_good settled
save xflags.inside_low xflags.inside_high xflags.ceiling_a xflags.ceiling_c xflags.floor_a xflags.floor_c
save xflags.narrow_over_n xflags.narrow_over_p xflags.narrowest_over_n xflags.narrowest_over_p
tran 1u 1920u 0 2u
let half_hv = 0.5 * v(vdd)[0]
let half_dig = 0.5 * v(vdd_dig)[0]
set hv = "$&half_hv"
set dig = "$&half_dig"
let offset_mv = 1000 * (v(rep_top) - v(ref_top))
let headroom = v(vdd) - v(vcn)
let vcn_over = v(vcn) - v(vcm)
let vcp_under = v(vcm) - v(vcp)

* each flip is found on the way up and on the way down, and the level there is averaged
* name, signal, its flip on the way up, first and second ramp, and the level read
set crossings = ( window_low_mv window_high_mv ceiling_vcn_v ceiling_vcp_v floor_vcn_v floor_vcp_v bias_good_vdd_10u bias_good_vdd_9u room_narrow_vcn_v room_narrow_vcp_v room_narrowest_vcn_v room_narrowest_vcp_v )
set signals = ( xflags.inside_low xflags.inside_high xflags.ceiling_a xflags.ceiling_c xflags.floor_a xflags.floor_c bias_good bias_good xflags.narrow_over_n xflags.narrow_over_p xflags.narrowest_over_n xflags.narrowest_over_p )
set edges = ( rise fall rise rise fall fall rise rise rise rise rise rise )
set undoes = ( fall rise fall fall rise rise fall fall fall fall fall fall )
set thresholds = ( $hv $hv $hv $hv $hv $hv $dig $dig $hv $hv $hv $hv )
set starts = ( 10u 10u 660u 660u 660u 660u 1310u 1620u 660u 660u 660u 660u )
set turns = ( 330u 330u 960u 960u 960u 960u 1460u 1770u 960u 960u 960u 960u )
set ends = ( 650u 650u 1260u 1260u 1260u 1260u 1610u 1920u 1260u 1260u 1260u 1260u )
set levels = ( offset_mv offset_mv headroom v(vcp) vcn_over vcp_under v(vdd) v(vdd) vcn_over vcp_under vcn_over vcp_under )
let index = 1
while index <= 12
  set name = $crossings[$&index]
  set signal = $signals[$&index]
  set edge = $edges[$&index]
  set undo = $undoes[$&index]
  set threshold = $thresholds[$&index]
  set start = $starts[$&index]
  set turn = $turns[$&index]
  set stop = $ends[$&index]
  set level = $levels[$&index]
  let t_up = -999
  let t_down = -999
  meas tran t_up when v($signal)=$threshold $edge=1 from=$start to=$turn
  meas tran t_down when v($signal)=$threshold $undo=1 from=$turn to=$stop
  if t_up = -999
    echo "Error: $name was not measured on the way up"
    quit 1
  end
  if t_down = -999
    echo "Error: $name was not measured on the way down"
    quit 1
  end
  meas tran level_up find $level at=$&t_up
  meas tran level_down find $level at=$&t_down
  let value = (level_up + level_down) / 2
  echo "$name = $&value"
  let index = index + 1
end

meas tran settled_centre find v(settled) at=170u
echo "settled_centre = $&settled_centre"
let driver_headroom = v(vdd) - v(vcn_driver)
meas tran railed_vcn_v find driver_headroom at=1298u
meas tran railed_vcp_v find v(vcp_driver) at=1298u
echo "railed_vcn_v = $&railed_vcn_v"
echo "railed_vcp_v = $&railed_vcp_v"
.endc
.end
