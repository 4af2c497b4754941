lofilter output noise, 100 khz setting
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
set units = ( rin_p0a rin_p0b rin_p0c rin_p1a rin_p1b rin_p1c rq_p0a rq_p0b rq_p0c rq_p1a rq_p1b rq_p1c rfb_p0a rfb_p0b rfb_p0c rfb_p1a rfb_p1b rfb_p1c r2_p0a r2_p0b r2_p0c r2_p1a r2_p1b r2_p1c rin_n0a rin_n0b rin_n0c rin_n1a rin_n1b rin_n1c rq_n0a rq_n0b rq_n0c rq_n1a rq_n1b rq_n1c rfb_n0a rfb_n0b rfb_n0c rfb_n1a rfb_n1b rfb_n1c r2_n0a r2_n0b r2_n0c r2_n1a r2_n1b r2_n1c )
set mn = xdut.xbiquad.xcore.xmn_
set mp = xdut.xbiquad.xcore.xmp_
set gds_n = .msky130_fd_pr__nfet_g5v0d10v5[gds]
set gds_p = .msky130_fd_pr__pfet_g5v0d10v5[gds]
set id_n = .msky130_fd_pr__nfet_g5v0d10v5.id
set id_p = .msky130_fd_pr__pfet_g5v0d10v5.id
op
foreach unit $units
  let g = @m.$mn$unit$gds_n
  echo "gds_n_$unit = $&g"
  let g = @m.$mp$unit$gds_p
  echo "gds_p_$unit = $&g"
end
noise v(vout_p, vout_n) vsig_p dec 20 1k 100k 1
* the spectrum is the plot before the integrated totals, whose names depend on the runs before
set total_plot = $curplot
setplot previous
wrdata noise.txt onoise_spectrum
setplot $total_plot
echo "onoise_total = $&onoise_total"
foreach unit $units
  let v = onoise_total.m.$mn$unit$id_n
  echo "out_n_$unit = $&v"
  let v = onoise_total.m.$mp$unit$id_p
  echo "out_p_$unit = $&v"
end
.endc
.end
