lofilter op-amp loops in their integrators, k = 1 and 4
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include benches/fixture.spice

.param unit=0
.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
* en is high for the operating points; in the start-up transients that seed them (start_up = 1)
* it rises at 10 us, after the preset of V_cn and vctl
.param start_up=0
ven en 0 dc {vdd_dig} pulse({start_up > 0.5 ? 0 : vdd_dig} {vdd_dig} 10u 5n 5n 1 2)
vunit1 unit_en1 0 {unit * vdd_dig}
vunit2 unit_en2 0 {unit * vdd_dig}
vunit3 unit_en3 0 {unit * vdd_dig}
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}

xtuning ibias en unit_en1 unit_en2 unit_en3 narrow narrowest vcm vwell_p vwell_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn vcp vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl vctl rep_mid vcn vcp ceiling floor room_narrow room_narrowest
+ settled bias_good vdd vdd_dig 0 lofilter_tuning
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

* each op-amp's outputs opened ahead of its loads and its common-mode sense
xbiquad vin_p vin_n vout_p vout_n
+ vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a
+ vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b
+ vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c
+ vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv d1_p d1_n a1_p a1_n d2_p d2_n fb_p fb_n vdd 0 lofilter_biquad

* the outer loop is opened for ac at the far ends of r_fb, closed at dc, so each op-amp is judged
* in its own integrator; through a1's output the outer loop sees a2 open at dc and would turn
* the return ratio negative there
* during the start-up transients (start_up = 1) the break is small, so that r_fb's far ends follow
* the outputs; the DC operating point is the same either way
lfb_p vout_p fb_p {start_up > 0.5 ? 1n : 1g}
lfb_n vout_n fb_n {start_up > 0.5 ? 1n : 1g}
cfb_p fb_p 0 {start_up > 0.5 ? 1f : 1}
cfb_n fb_n 0 {start_up > 0.5 ? 1f : 1}

* middlebrook injection at each break, voltage in series and current into the load side
vb1p a1_p d1_p dc 0 ac 0
vb1n a1_n d1_n dc 0 ac 0
ib1p 0 a1_p dc 0 ac 0
ib1n 0 a1_n dc 0 ac 0
vb2p vout_p d2_p dc 0 ac 0
vb2n vout_n d2_n dc 0 ac 0
ib2p 0 vout_p dc 0 ac 0
ib2n 0 vout_n dc 0 ac 0

.include build/seed/opamp_pm_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
.include build/seed/opamp_pm_range.spice
set tv = .tv
foreach k 1 4
  if $k = 4
    alterparam unit = 1
    .include build/seed/opamp_pm_again.spice
  end
  op
  * sign -1 opens the differential loop, +1 the common-mode loop
  foreach amp 1 2
    foreach sign -1 1
      if $sign < 0
        set phase = 180
      else
        set phase = 0
      end
      if $amp = 1
        alter vb1p acmag = 1
        alter vb1n acmag = 1
        alter vb1n acphase = $phase
        ac dec 20 1 1g
        let tv = -(v(d1_p) + $sign * v(d1_n)) / (v(a1_p) + $sign * v(a1_n))
        set voltage_plot = $curplot
        alter vb1p acmag = 0
        alter vb1n acmag = 0
        alter ib1p acmag = 1
        alter ib1n acmag = 1
        alter ib1n acphase = $phase
        ac dec 20 1 1g
        let returned = i(vb1p) + $sign * i(vb1n)
        alter ib1p acmag = 0
        alter ib1n acmag = 0
      else
        alter vb2p acmag = 1
        alter vb2n acmag = 1
        alter vb2n acphase = $phase
        ac dec 20 1 1g
        let tv = -(v(d2_p) + $sign * v(d2_n)) / (v(vout_p) + $sign * v(vout_n))
        set voltage_plot = $curplot
        alter vb2p acmag = 0
        alter vb2n acmag = 0
        alter ib2p acmag = 1
        alter ib2n acmag = 1
        alter ib2n acphase = $phase
        ac dec 20 1 1g
        let returned = i(vb2p) + $sign * i(vb2n)
        alter ib2p acmag = 0
        alter ib2n acmag = 0
      end
      let ti = returned / (2 - returned)
      let tv = $voltage_plot$tv
      let t = (tv * ti - 1) / (tv + ti + 2)
      if $sign < 0
        set mode = dm
      else
        set mode = cm
      end
      let t_re = real(t)
      let t_im = imag(t)
      wrdata opamp_pm_k{$k}_a{$amp}_{$mode}.txt t_re t_im
      destroy $voltage_plot
    end
  end
end
.endc
.end
