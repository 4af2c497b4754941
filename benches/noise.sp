lofilter output noise, 100 khz setting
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

.param narrow=0
.param narrowest=0
vsig_p sig_p drv_p dc 0 ac 0.5
vsig_n sig_n drv_n dc 0 ac -0.5
* en is high for the operating points; in the start-up transients that seed them (start_up = 1)
* it rises at 10 us, after the preset of V_cn and vctl
.param start_up=0
ven en 0 dc {vdd_dig} pulse({start_up > 0.5 ? 0 : vdd_dig} {vdd_dig} 10u 5n 5n 1 2)
vunit1 unit_en1 0 {vdd_dig}
vunit2 unit_en2 0 0
vunit3 unit_en3 0 0
vnarrow narrow 0 {narrow * vdd_dig}
vnarrowest narrowest 0 {narrowest * vdd_dig}

* the kit's fully-on nfet_g5v0d10v5 gives negative channel noise, so each enabled array nmos is printed
* with its pmos partner, whose noise reaches the output through the same two nodes
.include build/seed/noise_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
.include build/seed/noise_range.spice
.include build/seed/core_devices.spice
set core = xdut.xbiquad.xcore
set gds_n = .msky130_fd_pr__nfet_g5v0d10v5[gds]
set gds_p = .msky130_fd_pr__pfet_g5v0d10v5[gds]
set id_n = .msky130_fd_pr__nfet_g5v0d10v5.id
set id_p = .msky130_fd_pr__pfet_g5v0d10v5.id
op
* every array finger is printed, and the post script keeps those of the enabled columns
let index = 0
foreach unit $array_units
  let index = index + 1
  set device_n = $array_mn[$&index]
  set device_p = $array_mp[$&index]
  let g = @m.{$core}.{$device_n}$gds_n
  echo "gds_n_$unit = $&g"
  let g = @m.{$core}.{$device_p}$gds_p
  echo "gds_p_$unit = $&g"
end
noise v(vout_p, vout_n) vsig_p dec 20 1k 100k 1
* the spectrum is the plot before the integrated totals, whose names depend on the runs before
set total_plot = $curplot
setplot previous
wrdata noise.txt onoise_spectrum
setplot $total_plot
echo "onoise_total = $&onoise_total"
let index = 0
foreach unit $array_units
  let index = index + 1
  set device_n = $array_mn[$&index]
  set device_p = $array_mp[$&index]
  let v = onoise_total.m.{$core}.{$device_n}$id_n
  echo "out_n_$unit = $&v"
  let v = onoise_total.m.{$core}.{$device_p}$id_p
  echo "out_p_$unit = $&v"
end
.endc
.end
