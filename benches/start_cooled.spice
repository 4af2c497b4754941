* template of the range choice of a part enabled at hot_temp and hot_vdd and then moved to the
* corner's own temperature and supply without a new enable, expanded per bench by
* benches/seed_nodes.py into build/seed/BENCH_cooled.spice; the control section sets both before it
*
* the hot search is start_range's: ngspice keeps an option temp only until the next reset, which
* returns to the corner's .temp, so each hot start-up sets it again
let corner_vdd = @vdd[dc]
set vdd_corner = "$&corner_vdd"
alterparam vdd = $hot_vdd
alterparam start_up = 1
alterparam narrowest = 1
alterparam narrow = 0
reset
option temp = $hot_temp
tran 200n 60u 0 200n uic
set range_hot = 2
let ceiling_end = v(ceiling)[length(v(ceiling)) - 1]
let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
if ceiling_end > half
  destroy all
  alterparam narrowest = 0
  alterparam narrow = 1
  reset
  option temp = $hot_temp
  tran 200n 60u 0 200n uic
  set range_hot = 1
  let ceiling_end = v(ceiling)[length(v(ceiling)) - 1]
  let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
  if ceiling_end > half
    set range_hot = 0
  end
end
echo "range_hot = $range_hot"

* the moved part keeps the hot range, so its start-up at the corner runs in it
destroy all
alterparam vdd = $vdd_corner
alterparam narrowest = 0
alterparam narrow = 0
if $range_hot eq 2
  alterparam narrowest = 1
end
if $range_hot eq 1
  alterparam narrow = 1
end
reset
tran 200n 60u 0 200n uic
set range = $range_hot
.include SEED
destroy all
alterparam start_up = 0
reset
echo "range = $range"
