lofilter_rcore array conductance against k times the replica
* each finger on (1) or off (0) and the columns on, wide range first
.param finger_a=1 finger_b=1 finger_c=0 columns=1
.param on_1={columns > 1 ? 1 : 0} on_2={columns > 2 ? 1 : 0} on_3={columns > 3 ? 1 : 0}

vdd vdd 0 {vdd}

* vcm and the wells at the taps of lofilter_vcm's dividers, 12, 14 and 7 of 24
vvcm vcm 0 {vdd / 2}
vwell_p vwell_p 0 {vdd * 14 / 24}
vwell_n vwell_n 0 {vdd * 7 / 24}

* gate drive, off fingers at vss and vdd
vcn vcn 0 dc {vdd}
bvcp vcp 0 v = 2 * v(vcm) - v(vcn)
bvcn_0a vcn_0a 0 v = ({finger_a}) * v(vcn)
bvcn_1a vcn_1a 0 v = ({finger_a * on_1}) * v(vcn)
bvcn_2a vcn_2a 0 v = ({finger_a * on_2}) * v(vcn)
bvcn_3a vcn_3a 0 v = ({finger_a * on_3}) * v(vcn)
bvcp_0a vcp_0a 0 v = ({finger_a}) * v(vcp) + ({1 - finger_a}) * v(vdd)
bvcp_1a vcp_1a 0 v = ({finger_a * on_1}) * v(vcp) + ({1 - finger_a * on_1}) * v(vdd)
bvcp_2a vcp_2a 0 v = ({finger_a * on_2}) * v(vcp) + ({1 - finger_a * on_2}) * v(vdd)
bvcp_3a vcp_3a 0 v = ({finger_a * on_3}) * v(vcp) + ({1 - finger_a * on_3}) * v(vdd)
bvcn_0b vcn_0b 0 v = ({finger_b}) * v(vcn)
bvcn_1b vcn_1b 0 v = ({finger_b * on_1}) * v(vcn)
bvcn_2b vcn_2b 0 v = ({finger_b * on_2}) * v(vcn)
bvcn_3b vcn_3b 0 v = ({finger_b * on_3}) * v(vcn)
bvcp_0b vcp_0b 0 v = ({finger_b}) * v(vcp) + ({1 - finger_b}) * v(vdd)
bvcp_1b vcp_1b 0 v = ({finger_b * on_1}) * v(vcp) + ({1 - finger_b * on_1}) * v(vdd)
bvcp_2b vcp_2b 0 v = ({finger_b * on_2}) * v(vcp) + ({1 - finger_b * on_2}) * v(vdd)
bvcp_3b vcp_3b 0 v = ({finger_b * on_3}) * v(vcp) + ({1 - finger_b * on_3}) * v(vdd)
bvcn_0c vcn_0c 0 v = ({finger_c}) * v(vcn)
bvcn_1c vcn_1c 0 v = ({finger_c * on_1}) * v(vcn)
bvcn_2c vcn_2c 0 v = ({finger_c * on_2}) * v(vcn)
bvcn_3c vcn_3c 0 v = ({finger_c * on_3}) * v(vcn)
bvcp_0c vcp_0c 0 v = ({finger_c}) * v(vcp) + ({1 - finger_c}) * v(vdd)
bvcp_1c vcp_1c 0 v = ({finger_c * on_1}) * v(vcp) + ({1 - finger_c * on_1}) * v(vdd)
bvcp_2c vcp_2c 0 v = ({finger_c * on_2}) * v(vcp) + ({1 - finger_c * on_2}) * v(vdd)
bvcp_3c vcp_3c 0 v = ({finger_c * on_3}) * v(vcp) + ({1 - finger_c * on_3}) * v(vdd)
bvcn_ra vcn_ra 0 v = ({finger_a}) * v(vcn)
bvcp_ra vcp_ra 0 v = ({finger_a}) * v(vcp) + ({1 - finger_a}) * v(vdd)
bvcn_rb vcn_rb 0 v = ({finger_b}) * v(vcn)
bvcp_rb vcp_rb 0 v = ({finger_b}) * v(vcp) + ({1 - finger_b}) * v(vdd)
bvcn_rc vcn_rc 0 v = ({finger_c}) * v(vcn)
bvcp_rc vcp_rc 0 v = ({finger_c}) * v(vcp) + ({1 - finger_c}) * v(vdd)

* arrays at vcm, 10 mV across each
vrin_p rin_p1 vcm dc 5m
vrq_p rq_p1 vcm dc 5m
vrfb_p rfb_p1 vcm dc 5m
vr2_p r2_p1 vcm dc 5m
vrin_n rin_n1 vcm dc 5m
vrq_n rq_n1 vcm dc 5m
vrfb_n rfb_n1 vcm dc 5m
vr2_n r2_n1 vcm dc 5m
vlow vcm vcm_low dc 5m

* replica as the tuning loop holds it, one current through both halves and the midpoint at vcm,
* with the top at vcm + 0.125 V (half of I_t times R_ref at tt)
vrep_top rep_top vcm dc 0.125
vrep_mid rep_mid vcm dc 0
frep_bot rep_bot vcm vrep_top -1

xcore rin_p1 vcm_low rq_p1 vcm_low rfb_p1 vcm_low r2_p1 vcm_low
+ rin_n1 vcm_low rq_n1 vcm_low rfb_n1 vcm_low r2_n1 vcm_low
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vwell_p vwell_n vdd 0 lofilter_rcore

* threshold reference outside the core: fingers a and c of a unit at vcm, drain and source shorted
xref_na vcm vcn vcm vwell_n sky130_fd_pr__nfet_g5v0d10v5 L=11.8 W=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
+ nrd=0.4085 nrs=0.4085 sa=0 sb=0 sd=0 mult=1 m=1
xref_pa vcm vcp vcm vwell_p sky130_fd_pr__pfet_g5v0d10v5 L=11.8 W=2.23 nf=1 ad=0.6467 as=0.6467 pd=5.04 ps=5.04
+ nrd=0.13 nrs=0.13 sa=0 sb=0 sd=0 mult=1 m=1
xref_nc vcm vcn vcm vwell_n sky130_fd_pr__nfet_g5v0d10v5 L=11.8 W=0.57 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
+ nrd=0.5088 nrs=0.5088 sa=0 sb=0 sd=0 mult=1 m=1
xref_pc vcm vcp vcm vwell_p sky130_fd_pr__pfet_g5v0d10v5 L=11.8 W=1.79 nf=1 ad=0.5191 as=0.5191 pd=4.16 ps=4.16
+ nrd=0.162 nrs=0.162 sa=0 sb=0 sd=0 mult=1 m=1

.control
* the sweep spans the gate-drive window that the range logic allows, from the floor trip (0.35 V of
* overdrive on the weaker device of a unit at vcm) to the ceiling trip (V_cn at vdd / 30 under vdd),
* as the window bench judges a range. finger c sets the thresholds in the narrowest range and finger a in the others
op
let vtn_a = @m.xref_na.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp_a = abs(@m.xref_pa.msky130_fd_pr__pfet_g5v0d10v5[vth])
let vtn_c = @m.xref_nc.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp_c = abs(@m.xref_pc.msky130_fd_pr__pfet_g5v0d10v5[vth])
let floor_a = v(vcm) + (vtn_a + vtp_a + abs(vtn_a - vtp_a)) / 2 + 0.35
let floor_c = v(vcm) + (vtn_c + vtp_c + abs(vtn_c - vtp_c)) / 2 + 0.35
let ceiling = v(vdd) * 29 / 30
set floor_a = "$&floor_a"
set floor_c = "$&floor_c"
set ceiling = "$&ceiling"
destroy all

* 64 steps from floor to ceiling in every range and setting
set steps = 64
set points = 65
set measured = 0

foreach index 0 1 2
  set range = wide
  set floor = $floor_a
  if $index = 1
    set range = narrow
    alterparam finger_b = 0
  end
  if $index = 2
    set range = narrowest
    set floor = $floor_c
    alterparam finger_a = 0
    alterparam finger_c = 1
  end
  let step = ($ceiling - $floor) / $steps
  let stop = $ceiling + step / 2
  set step = "$&step"
  set stop = "$&stop"
  echo "vcn_floor_{$range}_v = $floor"
  echo "vcn_ceiling_{$range}_v = $ceiling"
  foreach k 1 2 3 4
    alterparam columns = $k
    reset
    save i(vrin_p) i(vrq_p) i(vrfb_p) i(vr2_p) i(vrin_n) i(vrq_n) i(vrfb_n) i(vr2_n) i(vrep_top) rep_top rep_bot
    * half a step past the ceiling, so that rounding never drops the last point
    dc vcn $floor $stop $step
    let grep = -i(vrep_top) / (v(rep_top) - v(rep_bot))
    foreach array rin_p rq_p rfb_p r2_p rin_n rq_n rfb_n r2_n
      let err = 100 * (-i(v$array) / 10m / ($k * grep) - 1)
      if length(err) = $points
        let high = vecmax(err)
        let low = vecmin(err)
        if $measured = 0
          set err_max = "$&high"
          set err_min = "$&low"
        end
        if high > $err_max
          set err_max = "$&high"
        end
        if low < $err_min
          set err_min = "$&low"
        end
        let count = $measured + 1
        set measured = "$&count"
      end
      unlet err
    end
    destroy all
  end
end

* a sweep cut short or a missing current leaves a case uncounted, and then no figure is printed
if $measured = 96
  let high = $err_max
  let low = $err_min
  echo "ratio_err_max_pct = $err_max"
  echo "ratio_err_min_pct = $err_min"
  if high > abs(low)
    echo "ratio_err_pct = $err_max"
  else
    echo "ratio_err_pct = $err_min"
  end
else
  echo "core: $measured of 96 array sweeps measured, no figure printed"
end
.endc
.end
