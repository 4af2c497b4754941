lofilter range change, pushed across a boundary through the control logic
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0

* host logic pins at k = 2, then a ceiling flag added from 120 to 130 us and a floor flag from
* 220 to 230 us, each longer than the logic's persistence
vclk clk 0 pulse(0 {vdd_dig} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 0.2u 0 0.205u {vdd_dig})
ven en 0 pwl(0 0 1u 0 1.005u {vdd_dig})
vsel1 fc_sel1 0 0
vsel0 fc_sel0 0 {vdd_dig}
vpush_up push_ceiling 0 pwl(0 0 120u 0 120.005u {vdd_dig} 130u {vdd_dig} 130.005u 0)
vpush_down push_floor 0 pwl(0 0 220u 0 220.005u {vdd_dig} 230u {vdd_dig} 230.005u 0)

* lofilter_ctrl through verilator, with the two pushes ored into its flags
abridge_in [clk rst_n en fc_sel1 fc_sel0 ceiling floor room_narrow room_narrowest settled bias_good push_ceiling push_floor]
+ [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d up_d down_d] bridge_in
actrl [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d up_d down_d]
+ [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d] ctrl
abridge_out [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d]
+ [fault ready analog_en narrow narrowest unit_en3 unit_en2 unit_en1] bridge_out
.model bridge_in adc_bridge(in_low = {0.5 * vdd_dig} in_high = {0.5 * vdd_dig})
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd_dig} t_rise = 2n t_fall = 2n)
.model ctrl d_cosim simulation = "$ROOT/build/range_ctrl.so"

* flag inputs of the logic
cceiling ceiling 0 5f
cfloor floor 0 5f
croom_narrow room_narrow 0 5f
croom_narrowest room_narrowest 0 5f
csettled settled 0 5f
cbias_good bias_good 0 5f

xdut vin_p vin_n vout_p vout_n vcm ibias analog_en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_analog

.tran 20n 320u 0 20n
.control
set wr_singlescale
set wr_vecnames
set core = xdut.xbiquad.xcore
.include build/seed/core_devices.spice
set n = .msky130_fd_pr__nfet_g5v0d10v5[gds]
set p = .msky130_fd_pr__pfet_g5v0d10v5[gds]
set ibody = @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
save ready narrow narrowest vdd_dig xdut.xtuning.ref_top xdut.rep_bot $ibody
save @m.{$core}.{$mn_rin_p0a}$n @m.{$core}.{$mp_rin_p0a}$p @m.{$core}.{$mn_rin_p0b}$n @m.{$core}.{$mp_rin_p0b}$p
save @m.{$core}.{$mn_rin_p0c}$n @m.{$core}.{$mp_rin_p0c}$p
run
* tracking of one enabled unit against r_ref, as the unit's conductance times r_ref less one
let g_unit = @m.{$core}.{$mn_rin_p0a}$n + @m.{$core}.{$mp_rin_p0a}$p + @m.{$core}.{$mn_rin_p0b}$n + @m.{$core}.{$mp_rin_p0b}$p
let g_unit = g_unit + @m.{$core}.{$mn_rin_p0c}$n + @m.{$core}.{$mp_rin_p0c}$p
let rref = (v(xdut.rep_bot) - v(xdut.xtuning.ref_top)) / $ibody
let track_pct = 100 * (g_unit * rref - 1)
wrdata range.txt track_pct v(ready) v(narrow) v(narrowest) v(vdd_dig)
.endc
.end
