lofilter enable at k = 2 with en high while vdd comes up, with its control logic
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice

* supplies up from the start
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_dig vdd_dig 0 pwl(0 0 0.5u {vdd_dig})

* host bias sink
ibias ibias 0 10u
rbias ibias 0 10meg

* driver about the filter's own vcm, 1 kohm a side
vsig_p sig_p drv_p dc 0
vsig_n sig_n drv_n dc 0
edrv_p drv_p 0 vcm 0 1
edrv_n drv_n 0 vcm 0 1
rsrc_p sig_p vin_p 1k
rsrc_n sig_n vin_n 1k
cload_p vout_p 0 2p
cload_n vout_n 0 2p
cvcm vcm 0 10p

* host logic pins: fc_sel = 01 throughout, reset released at 1 us, en up with vdd_dig
vclk clk 0 pulse(0 {vdd_dig} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 1u 0 1.005u {vdd_dig})
ven en 0 pwl(0 0 0.3u 0 0.305u {vdd_dig})
vsel1 fc_sel1 0 0
vsel0 fc_sel0 0 pwl(0 0 0.5u {vdd_dig})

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

.tran 20n 160u 0 20n
.control
set wr_singlescale
set wr_vecnames
set core = xdut.xbiquad.xcore
.include build/seed/core_devices.spice
set n = .msky130_fd_pr__nfet_g5v0d10v5[gds]
set p = .msky130_fd_pr__pfet_g5v0d10v5[gds]
* r_ref is four segments from ref_top to rep_bot, read from its first segment's own current
save en ready settled bias_good narrow narrowest vdd_dig xdut.rep_bot xdut.xtuning.ref_top
save @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
* every finger of the rin_p unit in column 0
save @m.{$core}.{$mn_rin_p0a}$n @m.{$core}.{$mp_rin_p0a}$p
save @m.{$core}.{$mn_rin_p0b}$n @m.{$core}.{$mp_rin_p0b}$p
save @m.{$core}.{$mn_rin_p0c}$n @m.{$core}.{$mp_rin_p0c}$p
run
let g_unit = @m.{$core}.{$mn_rin_p0a}$n + @m.{$core}.{$mp_rin_p0a}$p
let g_unit = g_unit + @m.{$core}.{$mn_rin_p0b}$n + @m.{$core}.{$mp_rin_p0b}$p
let g_unit = g_unit + @m.{$core}.{$mn_rin_p0c}$n + @m.{$core}.{$mp_rin_p0c}$p
let i_rref = @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
let v_rref = v(xdut.rep_bot) - v(xdut.xtuning.ref_top)
wrdata enable.txt g_unit i_rref v_rref v(en) v(bias_good) v(settled) v(ready) v(narrow) v(narrowest) v(vdd_dig)
.endc
.end
