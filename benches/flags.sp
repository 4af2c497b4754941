lofilter flags: comparator trip points against a driven vcn, and bias-good over a supply ramp
.include spice/lofilter_flags.spice

* dc sweeps of vcn and of the window at a steady supply, a response run of steps, a run of the
* ceiling mask from an enable, and a run that ramps vdd from zero over 100 us with en already up
.param ramp=0 mask=0
vdd vdd 0 pwl(0 {(1 - ramp) * vdd} 10u {(1 - ramp) * vdd} 110u {vdd})
vdd_dig vdd_dig 0 {vdd_dig}
vdd_flags vdd_flags vdd 0

* host bias sink and enable, en through the up level shifter as in lofilter_tuning
ibias ibias 0 10u
rbias ibias 0 10meg
ven en_src 0 pwl(0 {(1 - mask) * vdd_dig} 2u {(1 - mask) * vdd_dig} 2.02u {vdd_dig})
ren en_src en 1k
xls_en en en_hv vdd_dig vdd 0 lofilter_level_shifter
xbias ibias en_hv ib_a1 ib_a2 ib_tune ib_vcp ib_flags bias_ok vdd 0 lofilter_bias
xvcm vcm vwell_p vwell_n vdd 0 lofilter_vcm
cvcm vcm 0 10p

* the blocks the bias feeds, as diodes
xd1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 ib_tune ib_tune 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd4 ib_vcp ib_vcp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate lines: vcn swept at 2.5 mv/us from hi down to lo, held there while rep_top crosses the window,
* and back, a step source in series for the response run, and vcp mirrored about vcm as
* lofilter_vcp makes it
.param lo={vdd / 2 + 1.0} hi={vdd - 0.05} step=0
.param rate=2.5k sweep_time={(hi - lo) / rate} t1={10u + sweep_time} t2={t1 + 620u} t3={t2 + sweep_time}
vsweep sweep 0 pwl(0 {hi - step * (hi - lo)} 10u {hi - step * (hi - lo)} {t1} {lo} {t2} {lo} {t3} {hi - step * (hi - lo)})
vstep steps 0 pwl(0 0 10u 0 10.01u {step * (hi - lo)} 30u {step * (hi - lo)} 30.01u 0)

* mask run: from the preset at hi, a slew to a legal vcn between 10 and 20 us, hi again at 40 us as
* in a range too narrow, and settled 0.08 v under vdd, inside the ceiling trip, from 60 us
.param legal={vdd - 0.8}
vslew slew 0 pwl(0 {hi} 10u {hi} 20u {legal} 40u {legal} 40.01u {hi} 60u {hi} 60.01u {vdd - 0.08})
esweep vcn_drive 0 vol='min((1 - mask) * (v(sweep) + v(steps)) + mask * v(slew), v(vdd) - 0.05)'
rvcn vcn_drive vcn 1k
evcp vcp_drive 0 vol='2 * v(vcm) - v(vcn_drive)'
rvcp vcp_drive vcp 1k
cvcn vcn 0 0.5p
cvcp vcp 0 0.5p

* tuning ota inputs: ref_top 0.125 v over vcm, rep_top on it while vcn sweeps, so that the floor
* has its hysteresis, and swept at 0.3 mv/us from 60 mv over it to 60 mv under while vcn is held at
* lo, and a step
.param swing={0.06 * (1 - step - mask)}
vref ref_top vcm 0.125
vwin win_dc ref_top pwl(0 0 {t1 + 10u} 0 {t1 + 110u} {swing} {t1 + 510u} {-swing} {t2} 0)
vwin_step win_step win_dc pwl(0 0 10u 0 10.01u {step * 0.05} 30u {step * 0.05} 30.01u 0)

* mask run: 100 mv under during the slew, in the window, 60 mv over while vcn is pinned, in again
vwin_mask rep_top win_step pwl(0 {-0.1 * mask} 10u {-0.1 * mask} 20u 0 40u 0 40.01u {0.06 * mask} 60u {0.06 * mask} 60.01u 0)

xflags vcn vcp vcm vwell_p vwell_n rep_top ref_top ib_flags bias_ok en_hv
+ ceiling floor room_narrow room_narrowest settled bias_good vdd_flags vdd_dig 0 lofilter_flags
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

* array units at vcm for the thresholds that the floor is judged against
xsn vcm vcn vcm vwell_n sky130_fd_pr__nfet_g5v0d10v5 L=11.8 W=0.94 nf=1 ad=0.27 as=0.27 pd=2.46 ps=2.46
xsp vcm vcp vcm vwell_p sky130_fd_pr__pfet_g5v0d10v5 L=11.8 W=2.95 nf=1 ad=0.86 as=0.86 pd=6.48 ps=6.48

* up level shifters without vdd_dig: its pin at 0 v through 1 kohm, and left floating on 1 mohm
rdig_off dig_off 0 1k
xls_off dig_off out_off dig_off vdd 0 lofilter_level_shifter
rdig_float dig_float 0 1meg
xls_float dig_float out_float dig_float vdd 0 lofilter_level_shifter
cl_off out_off 0 50f
cl_float out_float 0 50f

.control
set num_threads=1
set vn = @m.xsn.msky130_fd_pr__nfet_g5v0d10v5[vth]
set vp = @m.xsp.msky130_fd_pr__pfet_g5v0d10v5[vth]
save vcn vcp vcm vdd vdd_dig floor ceiling room_narrow room_narrowest settled bias_good out_off out_float i(vdd_flags) rep_top ref_top $vn $vp

* sweeps: on the way down the ceiling releases, the room flags set and the floor trips, on the way up
* the floor releases and the ceiling trips, and rep_top falls through the window in between
tran 100n 2.1m 0 200n
let half = v(vdd_dig)[0] / 2
let supply = v(vdd)[0]
let t1 = 10u + (supply / 2 - 1.05) / 2.5k
let t2 = t1 + 620u
let t3 = t2 + (supply / 2 - 1.05) / 2.5k
let tw1 = t1 + 110u
let tw2 = t1 + 510u
let ov_n = v(vcn) - v(vcm) - $vn
let ov_p = v(vcm) - v(vcp) - $vp
let ov_weak = (ov_n + ov_p - abs(ov_n - ov_p)) / 2
let headroom = v(vdd) - v(vcn)
let window_mv = (v(rep_top) - v(ref_top)) * 1000
let swing = v(vcn) - v(vcm)
foreach name t_floor_trip t_floor_release t_ceiling_trip t_ceiling_release t_settled_low t_settled_high t_room_narrow t_room_narrowest
  let $name = -999
end
meas tran t_ceiling_release when v(ceiling)=$&half fall=1 from=10u to=$&t1
meas tran t_floor_trip when v(floor)=$&half rise=1 from=10u to=$&t1
meas tran t_floor_release when v(floor)=$&half fall=1 from=$&t2 to=$&t3
meas tran t_ceiling_trip when v(ceiling)=$&half rise=1 from=$&t2 to=$&t3
meas tran t_settled_high when v(settled)=$&half rise=1 from=$&tw1 to=$&tw2
meas tran t_settled_low when v(settled)=$&half fall=1 from=$&tw1 to=$&tw2
meas tran t_room_narrowest when v(room_narrowest)=$&half rise=1 from=10u to=$&t1
meas tran t_room_narrow when v(room_narrow)=$&half rise=1 from=10u to=$&t1
foreach name t_floor_trip t_floor_release t_ceiling_trip t_ceiling_release t_settled_low t_settled_high t_room_narrow t_room_narrowest
  if $name = -999
    echo "Error: $name was not measured"
    quit 1
  end
end
meas tran floor_trip_vcn find v(vcn) at=$&t_floor_trip
meas tran floor_trip_ov find ov_weak at=$&t_floor_trip
meas tran floor_release_vcn find v(vcn) at=$&t_floor_release
meas tran floor_release_ov find ov_weak at=$&t_floor_release
meas tran ceiling_trip_vcn find v(vcn) at=$&t_ceiling_trip
meas tran ceiling_trip_v find headroom at=$&t_ceiling_trip
meas tran ceiling_trip_vcp find v(vcp) at=$&t_ceiling_trip
meas tran ceiling_release_vcn find v(vcn) at=$&t_ceiling_release
meas tran ceiling_release_v find headroom at=$&t_ceiling_release
meas tran settled_low_mv find window_mv at=$&t_settled_low
meas tran room_narrow_v find swing at=$&t_room_narrow
meas tran room_narrowest_v find swing at=$&t_room_narrowest
meas tran settled_high_mv find window_mv at=$&t_settled_high
echo "floor_trip_vcn = $&floor_trip_vcn"
echo "floor_trip_ov = $&floor_trip_ov"
echo "floor_release_vcn = $&floor_release_vcn"
echo "floor_release_ov = $&floor_release_ov"
echo "ceiling_trip_vcn = $&ceiling_trip_vcn"
echo "ceiling_trip_v = $&ceiling_trip_v"
echo "ceiling_trip_vcp = $&ceiling_trip_vcp"
echo "ceiling_release_vcn = $&ceiling_release_vcn"
echo "ceiling_release_v = $&ceiling_release_v"
echo "settled_low_mv = $&settled_low_mv"
echo "room_narrow_v = $&room_narrow_v"
echo "room_narrowest_v = $&room_narrowest_v"
echo "settled_high_mv = $&settled_high_mv"
destroy all

* response to steps of vcn from lo to hi at 10 us and back at 30 us, and of rep_top 50 mv off the
* window at 10 us and back at 30 us
alterparam step = 1
reset
tran 20n 90u
let half = v(vdd_dig)[0] / 2
let floor_rise_us = -999
let floor_fall_us = -999
let ceiling_rise_us = -999
let ceiling_fall_us = -999
let settled_fall_us = -999
let settled_rise_us = -999
meas tran flags_ua avg i(vdd_flags) from=5u to=9u
let flags_ua = -flags_ua * 1e6
echo "flags_ua = $&flags_ua"

* the threshold reference sources and sinks its currents at vcm, so the divider shows their imbalance
let vcm_error = v(vcm) - v(vdd) / 2
meas tran vcm_error_mv avg vcm_error from=5u to=9u
let vcm_error_mv = vcm_error_mv * 1000
echo "vcm_error_mv = $&vcm_error_mv"
meas tran floor_fall_us when v(floor)=$&half fall=1 from=10u
meas tran ceiling_rise_us when v(ceiling)=$&half rise=1 from=10u
meas tran ceiling_fall_us when v(ceiling)=$&half fall=1 from=30u
meas tran floor_rise_us when v(floor)=$&half rise=1 from=30u
meas tran settled_fall_us when v(settled)=$&half fall=1 from=10u
meas tran settled_rise_us when v(settled)=$&half rise=1 from=30u
foreach name floor_rise_us floor_fall_us ceiling_rise_us ceiling_fall_us settled_fall_us settled_rise_us
  if $name = -999
    echo "Error: $name was not measured"
    quit 1
  end
end
let floor_fall_us = (floor_fall_us - 10u) * 1e6
let ceiling_rise_us = (ceiling_rise_us - 10u) * 1e6
let ceiling_fall_us = (ceiling_fall_us - 30u) * 1e6
let floor_rise_us = (floor_rise_us - 30u) * 1e6
let settled_fall_us = (settled_fall_us - 10u) * 1e6
let settled_rise_us = (settled_rise_us - 30u) * 1e6
echo "floor_rise_us = $&floor_rise_us"
echo "floor_fall_us = $&floor_fall_us"
echo "ceiling_rise_us = $&ceiling_rise_us"
echo "ceiling_fall_us = $&ceiling_fall_us"
echo "settled_fall_us = $&settled_fall_us"
echo "settled_rise_us = $&settled_rise_us"
destroy all

* ceiling mask: en rises at 2 us with vcn at its preset and the replica more conductive than r_ref,
* so the raw ceiling is set and the flag must stay low through the slew to a legal vcn, and settled
* low until 10 us; pinned at 40 us with the replica too resistive, and settled near the ceiling at
* 60 us, the flag must be high
alterparam step = 0
alterparam mask = 1
reset
save ceiling settled xflags.ceiling_raw xflags.mask vdd vdd_dig vcn rep_top ref_top
tran 20n 80u
let half = v(vdd_dig)[0] / 2
let raw_half = v(vdd)[0] / 2
let raw_release = -999
let mask_fall = -999
let ceiling_pinned = -999
meas tran raw_release when v(xflags.ceiling_raw)=$&raw_half fall=1 from=10u to=20u
meas tran mask_fall when v(xflags.mask)=$&raw_half fall=1 from=10u to=40u
meas tran ceiling_pinned when v(ceiling)=$&half rise=1 from=40u
foreach name raw_release mask_fall ceiling_pinned
  if $name = -999
    echo "Error: $name was not measured"
    quit 1
  end
end
meas tran raw_preset_v find v(xflags.ceiling_raw) at=9u
meas tran slew_ceiling_max max v(ceiling) from=2u to=40u
meas tran slew_settled_max max v(settled) from=2u to=10u
meas tran near_ceiling_min min v(ceiling) from=62u to=80u
let mask_raw_release_us = (raw_release - 10u) * 1e6
let mask_release_us = (mask_fall - 10u) * 1e6
let mask_pinned_rise_us = (ceiling_pinned - 40u) * 1e6
let mask_slew_ceiling_max = slew_ceiling_max
let mask_near_ceiling_min = near_ceiling_min
let mask_settled_max = slew_settled_max
echo "mask_raw_preset_v = $&raw_preset_v"
echo "mask_raw_release_us = $&mask_raw_release_us"
echo "mask_release_us = $&mask_release_us"
echo "mask_slew_ceiling_max = $&mask_slew_ceiling_max"
echo "mask_pinned_rise_us = $&mask_pinned_rise_us"
echo "mask_near_ceiling_min = $&mask_near_ceiling_min"
echo "mask_settled_max = $&mask_settled_max"
if raw_preset_v < raw_half
  echo "Error: the raw ceiling was not set at the preset, so the mask was not exercised"
  quit 1
end
if mask_slew_ceiling_max > half
  echo "Error: the ceiling rose during the slew in a legal range"
  quit 1
end
if mask_settled_max > half
  echo "Error: settled rose after the enable with rep_top under the window"
  quit 1
end
if mask_near_ceiling_min < half
  echo "Error: the ceiling fell while vcn was settled near it"
  quit 1
end
destroy all

* supply ramp with en already up
alterparam mask = 0
alterparam ramp = 1
reset
tran 50n 130u 0 100n
let half = v(vdd_dig)[0] / 2
let t_bias_good = -999
meas tran t_bias_good when v(bias_good)=$&half rise=1
if t_bias_good = -999
  echo "Error: bias_good never rose"
  quit 1
end
meas tran bias_good_vdd find v(vdd) at=$&t_bias_good
meas tran shifter_off_max max v(out_off) from=50u
meas tran shifter_float_max max v(out_float) from=50u
let bias_good_us = t_bias_good * 1e6
echo "bias_good_us = $&bias_good_us"
echo "bias_good_vdd = $&bias_good_vdd"
echo "shifter_off_max = $&shifter_off_max"
echo "shifter_float_max = $&shifter_float_max"
.endc
.end
