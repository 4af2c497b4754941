lofilter tuning loop and its local loops
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_tuning.spice
.include benches/fixture.spice

vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
ven en 0 {vdd_dig}
vunit1 unit_en1 0 {vdd_dig}
vunit2 unit_en2 0 {vdd_dig}
vunit3 unit_en3 0 {vdd_dig}

* the tuning level opened at its four loops
xtuning ibias en unit_en1 unit_en2 unit_en3 vcm vwell_p vwell_n
+ vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ ib_a1 ib_a2 en_hv vctl_ota vctl_buf mid_servo vcn_sense vcp_sense vdd vdd_dig 0 lofilter_tuning
xbiquad vin_p vin_n vout_p vout_n vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp rep_top rep_mid rep_bot
+ vcm vwell_p vwell_n ib_a1 ib_a2 en_hv a1_p a1_n a1_p a1_n vout_p vout_n vdd 0 lofilter_biquad

* the ota output and the servo input drive gates, so a voltage injection alone is exact there;
* the v_cn driver and the v_cp stage sense through resistors, so they take both injections
vloop vctl_buf vctl_ota dc 0 ac 0
vservo mid_servo rep_mid dc 0 ac 0
vbuf vcn_sense vcn dc 0 ac 0
ibuf 0 vcn_sense dc 0 ac 0
vinv vcp_sense vcp dc 0 ac 0
iinv 0 vcp_sense dc 0 ac 0

.control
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
    ac dec 20 10 100meg
    let t = -v(vctl_ota) / v(vctl_buf)
    alter vloop acmag = 0
  end
  if $loop = 2
    alter vservo acmag = 1
    ac dec 20 10 100meg
    let t = -v(rep_mid) / v(mid_servo)
    alter vservo acmag = 0
  end
  if $loop = 3
    alter vbuf acmag = 1
    ac dec 20 10 100meg
    let tv = -v(vcn) / v(vcn_sense)
    set voltage_plot = $curplot
    alter vbuf acmag = 0
    alter ibuf acmag = 1
    ac dec 20 10 100meg
    let ti = i(vbuf) / (1 - i(vbuf))
    let tv = $voltage_plot$tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter ibuf acmag = 0
  end
  if $loop = 4
    alter vinv acmag = 1
    ac dec 20 10 100meg
    let tv = -v(vcp) / v(vcp_sense)
    set voltage_plot = $curplot
    alter vinv acmag = 0
    alter iinv acmag = 1
    ac dec 20 10 100meg
    let ti = i(vinv) / (1 - i(vinv))
    let tv = $voltage_plot$tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter iinv acmag = 0
  end
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  meas ac crossover when t_db = 0 fall = 1
  meas ac phase find t_deg at = crossover
  * the closed outer loop can leave the local phase a turn away at dc
  let margin = 180 + phase - 360 * floor((phase + 180) / 360)
  let crossover_khz = crossover / 1e3
  let dc_db = t_db[0]
  if $loop = 1
    echo "loop_deg = $&margin"
    echo "loop_crossover_khz = $&crossover_khz"
    echo "loop_dc_db = $&dc_db"
  else
    echo "local_deg = $&margin"
    echo "local_deg_$loop = $&margin"
    echo "local_crossover_khz_$loop = $&crossover_khz"
  end
end
.endc
.end
