* template of the range choice that every static bench makes in its control section, expanded per
* bench by benches/seed_nodes.py into build/seed/BENCH_range.spice
*
* with en high and no preset the enabled filter has a second DC equilibrium with the replica off, so
* the operating point starts from the circuit's own start-up: a transient with uic and start_up = 1,
* in which en rises at 10 us after the preset of V_cn and vctl, whose last point sets a nodeset on
* every node through parameters, which take effect at the next reset
* the range is the one the logic reaches: the narrowest first, one range wider while the ceiling
* flag is set at the end of the start-up; a range whose loop rails at the ceiling is not solved at DC
alterparam start_up = 1
alterparam narrowest = 1
alterparam narrow = 0
reset
tran 200n 60u 0 200n uic
set range = 2
let ceiling_end = v(ceiling)[length(v(ceiling)) - 1]
let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
if ceiling_end > half
  destroy all
  alterparam narrowest = 0
  alterparam narrow = 1
  reset
  tran 200n 60u 0 200n uic
  set range = 1
  let ceiling_end = v(ceiling)[length(v(ceiling)) - 1]
  let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
  if ceiling_end > half
    destroy all
    alterparam narrow = 0
    reset
    tran 200n 60u 0 200n uic
    set range = 0
  end
end
.include SEED
destroy all
alterparam start_up = 0
reset
echo "range = $range"
