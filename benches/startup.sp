lofilter start-up from enable
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

xdut vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor settled bias_good vdd vdd_dig 0 lofilter_analog
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

* the conductance follows vcn - vcp less both thresholds, so 1% of it is 1% of that overdrive
* the kit reports the pfet threshold as a magnitude
* each run starts from its own trapped state: replica midpoint and op-amp nodes at a rail
.param unit=0 mid0=0 amp0=0
.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
ven en 0 pwl(0 0 1u 0 1.01u {vdd_dig})
vunit1 unit_en1 0 {unit * vdd_dig}
vunit2 unit_en2 0 {unit * vdd_dig}
vunit3 unit_en3 0 {unit * vdd_dig}
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}
.ic v(xdut.rep_mid)={mid0 * vdd}
.ic v(xdut.a1_p)={amp0 * vdd} v(xdut.a1_n)={amp0 * vdd} v(vout_p)={amp0 * vdd} v(vout_n)={amp0 * vdd}
.ic v(xdut.xbiquad.x1_p)={amp0 * vdd} v(xdut.xbiquad.x1_n)={amp0 * vdd} v(xdut.xbiquad.x2_p)={amp0 * vdd} v(xdut.xbiquad.x2_n)={amp0 * vdd}

.tran 20n 61u 0 20n
.control
set wr_singlescale
set wr_vecnames
set ext = .txt
set mn = xdut.xbiquad.xcore.xmn_rin_p
set mp = xdut.xbiquad.xcore.xmp_rin_p
set vth_n = .msky130_fd_pr__nfet_g5v0d10v5[vth]
set vth_p = .msky130_fd_pr__pfet_g5v0d10v5[vth]
save i(vdd) xdut.vcn_0a xdut.vcp_0a xdut.vcn_3a xdut.vcp_3a xdut.vcn_0c xdut.vcp_0c xdut.vcn_3c xdut.vcp_3c narrowest vcm vout_p vout_n xdut.a1_p xdut.a1_n xdut.rep_mid
foreach run 1 2 3 4
  if $run = 1
    set case = k1_low
    alterparam mid0 = 0
    alterparam amp0 = 1
  end
  if $run = 2
    set case = k1_high
    alterparam mid0 = 1
    alterparam amp0 = 0
  end
  if $run = 3
    set case = k4_low
    alterparam unit = 1
    alterparam mid0 = 0
    alterparam amp0 = 0
  end
  if $run = 4
    set case = k4_high
    alterparam mid0 = 1
    alterparam amp0 = 1
  end
  reset
  run
  * finger a conducts in the wide and narrow ranges, finger c alone in the narrowest
  set finger = a
  let narrowest_v = v(narrowest)
  if narrowest_v[0] > 0.5
    set finger = c
  end
  if $run = 1
    set column = 0
  end
  if $run = 3
    set column = 3
  end
  let gate = v(xdut.vcn_$column$finger) - v(xdut.vcp_$column$finger)
  let idd = -i(vdd)
  let vtn = @m.$mn$column$finger$vth_n
  let vtp = @m.$mp$column$finger$vth_p
  let overdrive = gate[length(gate) - 1] - vtn - vtp
  echo "overdrive_$case = $&overdrive"
  wrdata startup_$case$ext gate v(vcm) idd v(xdut.rep_mid) v(xdut.a1_p) v(xdut.a1_n) v(vout_p) v(vout_n)
  destroy all
end
.endc
.end
