lofilter start-up from enable, with its control logic
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

* each run starts from its own trapped state: replica midpoint and op-amp nodes at a rail
.param fc=0 mid0=0 amp0=0
vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0

* host logic pins: reset released and fc_sel set ahead of en at 1 us
vclk clk 0 pulse(0 {vdd_dig} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 0.2u 0 0.205u {vdd_dig})
ven en 0 pwl(0 0 1u 0 1.005u {vdd_dig})
vsel1 fc_sel1 0 {fc * vdd_dig}
vsel0 fc_sel0 0 {fc * vdd_dig}

* lofilter_ctrl through verilator, one input and one output vector
abridge_in [clk rst_n en fc_sel1 fc_sel0 ceiling floor room_narrow room_narrowest settled bias_good]
+ [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d] bridge_in
actrl [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d]
+ [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d] ctrl
abridge_out [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d]
+ [fault ready analog_en narrow narrowest unit_en3 unit_en2 unit_en1] bridge_out
.model bridge_in adc_bridge(in_low = {0.5 * vdd_dig} in_high = {0.5 * vdd_dig})
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd_dig} t_rise = 2n t_fall = 2n)
.model ctrl d_cosim simulation = "$ROOT/build/ctrl.so"

* flag inputs of the logic
cceiling ceiling 0 5f
cfloor floor 0 5f
croom_narrow room_narrow 0 5f
croom_narrowest room_narrowest 0 5f
csettled settled 0 5f
cbias_good bias_good 0 5f

xdut vin_p vin_n vout_p vout_n vcm ibias analog_en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_analog

.ic v(xdut.rep_mid)={mid0 * vdd}
.ic v(xdut.a1_p)={amp0 * vdd} v(xdut.a1_n)={amp0 * vdd} v(vout_p)={amp0 * vdd} v(vout_n)={amp0 * vdd}
.ic v(xdut.xbiquad.x1_p)={amp0 * vdd} v(xdut.xbiquad.x1_n)={amp0 * vdd} v(xdut.xbiquad.x2_p)={amp0 * vdd} v(xdut.xbiquad.x2_n)={amp0 * vdd}

.tran 20n 61u 0 20n
.control
set wr_singlescale
set wr_vecnames
set ext = .txt
set core = xdut.xbiquad.xcore
.include build/seed/core_devices.spice
set n = .msky130_fd_pr__nfet_g5v0d10v5[gds]
set p = .msky130_fd_pr__pfet_g5v0d10v5[gds]
foreach run 1 2 3 4
  if $run = 1
    set case = k1_low
    set unit = ( $mn_rin_p0a $mp_rin_p0a $mn_rin_p0b $mp_rin_p0b $mn_rin_p0c $mp_rin_p0c )
    alterparam fc = 0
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
    set unit = ( $mn_rin_p3a $mp_rin_p3a $mn_rin_p3b $mp_rin_p3b $mn_rin_p3c $mp_rin_p3c )
    alterparam fc = 1
    alterparam mid0 = 0
    alterparam amp0 = 0
  end
  if $run = 4
    set case = k4_high
    alterparam mid0 = 1
    alterparam amp0 = 1
  end
  reset
  save i(vdd) vcm vout_p vout_n xdut.a1_p xdut.a1_n xdut.rep_mid narrow narrowest vdd_dig
  * r_ref from its own voltage and its first segment's current
  save xdut.rep_bot xdut.xtuning.ref_top @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
  * the enabled unit of rin_p in the column that the setting turns on, all three fingers
  save @m.{$core}.{$unit[1]}$n @m.{$core}.{$unit[2]}$p
  save @m.{$core}.{$unit[3]}$n @m.{$core}.{$unit[4]}$p
  save @m.{$core}.{$unit[5]}$n @m.{$core}.{$unit[6]}$p
  run
  let g_unit = @m.{$core}.{$unit[1]}$n + @m.{$core}.{$unit[2]}$p
  let g_unit = g_unit + @m.{$core}.{$unit[3]}$n + @m.{$core}.{$unit[4]}$p
  let g_unit = g_unit + @m.{$core}.{$unit[5]}$n + @m.{$core}.{$unit[6]}$p
  let idd = -i(vdd)
  let i_rref = @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
  let v_rref = v(xdut.rep_bot) - v(xdut.xtuning.ref_top)
  wrdata startup_$case$ext g_unit v(vcm) idd v(xdut.rep_mid) v(xdut.a1_p) v(xdut.a1_n) v(vout_p) v(vout_n) v(narrow) v(narrowest) v(vdd_dig) i_rref v_rref
  destroy all
end
.endc
.end
