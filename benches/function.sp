lofilter function with its control logic, power-up at k = 2, then k = 4
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice

* supplies ramp from zero; make function-late brings vdd in late and slowly
.param vdd_delay=0 vdd_ramp=10u
.param shift={vdd_delay + vdd_ramp - 10u}
.param change={200u + shift}
vdd vdd 0 pwl(0 0 {vdd_delay} 0 {vdd_delay + vdd_ramp} {vdd})
vdd_dig vdd_dig 0 pwl(0 0 10u {vdd_dig})

* host bias sink
ibias ibias 0 10u
rbias ibias 0 10meg

* three tones about the filter's own vcm, 1 kohm a side: 20 khz in the passband and the cutoffs of k = 2 and 4
vpass_p sig_p tone1_p dc 0 sin(0 0.075 20k)
vpass_n sig_n tone1_n dc 0 sin(0 -0.075 20k)
vcut2_p tone1_p tone2_p dc 0 sin(0 0.05 100k)
vcut2_n tone1_n tone2_n dc 0 sin(0 -0.05 100k)
vcut4_p tone2_p drv_p dc 0 sin(0 0.05 200k)
vcut4_n tone2_n drv_n dc 0 sin(0 -0.05 200k)
edrv_p drv_p 0 vcm 0 1
edrv_n drv_n 0 vcm 0 1
rsrc_p sig_p vin_p 1k
rsrc_n sig_n vin_n 1k
cload_p vout_p 0 2p
cload_n vout_n 0 2p
cvcm vcm 0 10p

* host logic pins: 1 mhz clock, en and fc_sel = 01 already applied when reset is released, then fc_sel to 11
vclk clk 0 pulse(0 {vdd_dig} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd_dig})
ven en 0 pwl(0 0 15u 0 15.005u {vdd_dig})
vsel1 fc_sel1 0 pwl(0 0 {change} 0 {change + 5n} {vdd_dig})
vsel0 fc_sel0 0 pwl(0 0 1u 0 1.005u {vdd_dig})
* the change time in microseconds, for the post script
vchange change_us 0 {change * 1e6}

* lofilter_ctrl through verilator, one input and one output vector
abridge_in [clk rst_n en fc_sel1 fc_sel0 ceiling floor room_narrow room_narrowest settled bias_good]
+ [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d] bridge_in
actrl [clk_d rst_d en_d sel1_d sel0_d ceiling_d floor_d room_narrow_d room_narrowest_d settled_d bias_good_d]
+ [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d] ctrl
abridge_out [fault_d ready_d analog_en_d narrow_d narrowest_d unit3_d unit2_d unit1_d]
+ [fault ready analog_en narrow narrowest unit_en3 unit_en2 unit_en1] bridge_out
* one threshold, because a bridge output passing through x gives the logic two rising clock edges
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

.tran 20n {change + 90u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save vout_p vout_n vin_p vin_n ready vdd_dig vdd narrow narrowest en analog_en fault change_us xdut.xtuning.ref_top xdut.rep_bot @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
run
let vout = v(vout_p) - v(vout_n)
let vin = v(vin_p) - v(vin_n)
let rref = (v(xdut.rep_bot) - v(xdut.xtuning.ref_top)) / @r.xdut.xtuning.xtune.xrref0.x0.rbody[i]
wrdata function.txt vout vin rref v(ready) v(vdd_dig) v(vdd) v(narrow) v(narrowest) v(en) v(analog_en) v(fault)
let c1 = @c.xdut.xbiquad.xcaps.xc1p_0.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_1.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_2.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc1p_3.c1[capacitance]
let c2 = @c.xdut.xbiquad.xcaps.xc2p_0.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_1.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_2.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_3.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_4.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_5.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_6.c1[capacitance] + @c.xdut.xbiquad.xcaps.xc2p_7.c1[capacitance]
let c_pf = sqrt(c1 * c2) * 1e12
echo "c_pf = $&c_pf"
let change_time = v(change_us)[0]
echo "change_us = $&change_time"
.endc
.end
