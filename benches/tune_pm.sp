lofilter tuning loop and its local loops
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include benches/fixture.spice

.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
* en is high for the operating points; in the start-up transients that seed them (start_up = 1)
* it rises at 10 us, after the preset of V_cn and vctl
.param start_up=0
ven en 0 dc {vdd_dig} pulse({start_up > 0.5 ? 0 : vdd_dig} {vdd_dig} 10u 5n 5n 1 2)
vunit1 unit_en1 0 {vdd_dig}
vunit2 unit_en2 0 {vdd_dig}
vunit3 unit_en3 0 {vdd_dig}
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}

* the tuning level opened at its four loops
xtuning ibias en unit_en1 unit_en2 unit_en3 narrow narrowest vcm vwell_p vwell_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn vcp vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl_ota vctl_buf mid_servo vcn_sense vcp_sense ceiling floor room_narrow room_narrowest
+ settled bias_good vdd vdd_dig 0 lofilter_tuning
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p
xbiquad vin_p vin_n vout_p vout_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv a1_p a1_n a1_p a1_n vout_p vout_n vout_p vout_n vdd 0 lofilter_biquad

* the ota output and the servo input drive gates, so a voltage injection alone is exact there;
* the v_cn driver and the v_cp stage sense through resistors, so they take both injections
vloop vctl_buf vctl_open dc 0 ac 0

* the outer loop is opened for ac at the buffer input while a local loop is measured, and shorted
* for its own measurement; inside the closed outer loop a local return ratio has the outer loop's
* poles as zeros and no clean sign at dc
lopen vctl_open vctl_ota 1e-12
copen vctl_buf 0 1e-18
vservo mid_servo rep_mid dc 0 ac 0
vbuf vcn_sense vcn dc 0 ac 0
ibuf 0 vcn_sense dc 0 ac 0
vinv vcp_sense vcp dc 0 ac 0
iinv 0 vcp_sense dc 0 ac 0

.include build/seed/tune_pm_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
.include build/seed/tune_pm_range.spice
set tv = .tv
op
let vcn_v = v(vcn)
let vcp_v = v(vcp)
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"

* loops: 1 tuning, 2 midpoint servo, 3 v_cn driver, 4 v_cp stage
foreach loop 1 2 3 4
  if $loop = 1
    alter vloop acmag = 1
    ac dec 20 0.1 100meg
    let t = -v(vctl_ota) / v(vctl_buf)
    alter vloop acmag = 0
  end
  if $loop = 2
    alter lopen = 1g
    alter copen = 1
    alter vservo acmag = 1
    ac dec 20 0.1 100meg
    let t = -v(rep_mid) / v(mid_servo)
    alter vservo acmag = 0
  end
  if $loop = 3
    alter vbuf acmag = 1
    ac dec 20 0.1 100meg
    let tv = -v(vcn) / v(vcn_sense)
    set voltage_plot = $curplot
    alter vbuf acmag = 0
    alter ibuf acmag = 1
    ac dec 20 0.1 100meg
    let ti = i(vbuf) / (1 - i(vbuf))
    let tv = $voltage_plot$tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter ibuf acmag = 0
  end
  if $loop = 4
    alter vinv acmag = 1
    ac dec 20 0.1 100meg
    let tv = -v(vcp) / v(vcp_sense)
    set voltage_plot = $curplot
    alter vinv acmag = 0
    alter iinv acmag = 1
    ac dec 20 0.1 100meg
    let ti = i(vinv) / (1 - i(vinv))
    let tv = $voltage_plot$tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter iinv acmag = 0
  end
  let t_re = real(t)
  let t_im = imag(t)
  if $loop = 1
    wrdata tune_pm_loop.txt t_re t_im
  end
  if $loop = 2
    wrdata tune_pm_servo.txt t_re t_im
  end
  if $loop = 3
    wrdata tune_pm_buffer.txt t_re t_im
  end
  if $loop = 4
    wrdata tune_pm_vcp.txt t_re t_im
  end
end
.endc
.end
