lofilter thd at 1 vpp, 100 khz setting
.include spice/lofilter_caps.spice
.include spice/lofilter_biquad.spice
.include spice/lofilter_flags.spice
.include spice/lofilter_tuning.spice
.include spice/lofilter_analog.spice
.include benches/fixture.spice

xdut vin_p vin_n vout_p vout_n vcm ibias en unit_en1 unit_en2 unit_en3 narrow narrowest
+ ceiling floor room_narrow room_narrowest settled bias_good vdd vdd_dig 0 lofilter_analog
cl_ceiling ceiling 0 2p
cl_floor floor 0 2p
cl_room_narrow room_narrow 0 2p
cl_room_narrowest room_narrowest 0 2p
cl_settled settled 0 2p
cl_bias_good bias_good 0 2p

* the input is raised by the source divider (1 kohm against r_in = 50 kohm) so the output reaches amp_vpp
.param amp_vpp=1.0 tone_hz=10k
.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0 sin(0 {amp_vpp / 4 * 1.02} {tone_hz})
vsig_n sig_n drv_n dc 0 sin(0 {-amp_vpp / 4 * 1.02} {tone_hz})
* en is high for the operating points; in the start-up transients that seed them (start_up = 1)
* it rises at 10 us, after the preset of V_cn and vctl
.param start_up=0
ven en 0 dc {vdd_dig} pulse({start_up > 0.5 ? 0 : vdd_dig} {vdd_dig} 10u 5n 5n 1 2)
vunit1 unit_en1 0 {vdd_dig}
vunit2 unit_en2 0 0
vunit3 unit_en3 0 0
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}

.options reltol=1e-4
* five periods, the first one for settling
.tran {0.0005 / tone_hz} {5 / tone_hz} 0 {0.0005 / tone_hz}
.include build/seed/thd_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
.include build/seed/thd_range.spice
save vout_p vout_n
run
let tone_hz = 5 / time[length(time) - 1]
echo "tone_hz = $&tone_hz"
let vout = v(vout_p) - v(vout_n)
linearize vout
wrdata thd.txt vout
.endc
.end
