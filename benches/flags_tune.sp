lofilter tuning loop at reduced supplies, the widest range and k = 1, for the bias-good floor
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

* the analog is enabled straight from a source, so the loop runs whatever bias-good says
xdut vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_analog
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
ven en_src 0 pwl(0 0 10u 0 10.005u {vdd_dig})
ren en_src en 1k
vunit1 unit_en1 0 0
vunit2 unit_en2 0 0
vunit3 unit_en3 0 0
vnarrow narrow 0 0
vnarrowest narrowest 0 0

.control
set num_threads=1
foreach supply 4.5 4.0 3.8 3.75 3.7 3.65 3.6
  alterparam vdd = $supply
  reset
  save vdd xdut.rep_top xdut.rep_bot xdut.xtuning.ref_top xdut.vcn xdut.vcp xdut.vctl vcm ceiling settled floor bias_good vdd_dig
  tran 200n 80u 0 200n uic
  let last = length(v(vdd)) - 1
  let error_mv = 1000 * (v(xdut.rep_top)[last] - v(xdut.xtuning.ref_top)[last])
  let replica_pct = 100 * ((v(xdut.rep_top)[last] - v(xdut.rep_bot)[last]) / (v(xdut.xtuning.ref_top)[last] - v(xdut.rep_bot)[last]) - 1)
  let headroom = v(vdd)[last] - v(xdut.vcn)[last]
  let vcp_end = v(xdut.vcp)[last]
  let vctl_end = v(xdut.vctl)[last]
  let ceiling_end = v(ceiling)[last]
  let settled_end = v(settled)[last]
  let bias_good_end = v(bias_good)[last]
  let millivolts = floor(1000 * $supply + 0.5)
  echo "tune_error_mv_$&millivolts = $&error_mv"
  echo "tune_replica_pct_$&millivolts = $&replica_pct"
  echo "tune_headroom_$&millivolts = $&headroom"
  echo "tune_vcp_$&millivolts = $&vcp_end"
  echo "tune_vctl_$&millivolts = $&vctl_end"
  echo "tune_ceiling_v_$&millivolts = $&ceiling_end"
  echo "tune_settled_v_$&millivolts = $&settled_end"
  echo "tune_bias_good_v_$&millivolts = $&bias_good_end"
  destroy all
end
.endc
.end
