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

* the moved part keeps the hot range, so its start-up at the corner runs in it; the logic then steps
* one range narrower while the room flag of its range is set, and back wider, for good, if the
* ceiling then trips, and under the floor the watchdog starts the search again from the narrowest
destroy all
alterparam vdd = $vdd_corner
set range = $range_hot
set moving = 1
set narrowed = 0
set bounced = 0
repeat 6
  if $moving eq 1
    destroy all
    alterparam narrowest = 0
    alterparam narrow = 0
    if $range eq 2
      alterparam narrowest = 1
    end
    if $range eq 1
      alterparam narrow = 1
    end
    reset
    tran 200n 60u 0 200n uic
    let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
    let ceiling_end = v(ceiling)[length(v(ceiling)) - 1]
    let floor_end = v(floor)[length(v(floor)) - 1]
    let room_end = 0
    if $range eq 0
      let room_end = v(room_narrow)[length(v(room_narrow)) - 1]
    end
    if $range eq 1
      let room_end = v(room_narrowest)[length(v(room_narrowest)) - 1]
    end
    set moving = 0
    if floor_end > half
      if $range < 2
        set range = 2
        set moving = 1
        set narrowed = 0
        set bounced = 0
      end
    else
      if ceiling_end > half
        if $range > 0
          let step = $range - 1
          set range = "$&step"
          set moving = 1
          set bounced = $narrowed
        end
      else
        if room_end > half
          if $bounced eq 0
            let step = $range + 1
            set range = "$&step"
            set moving = 1
            set narrowed = 1
          end
        end
      end
    end
  end
end
.include SEED
destroy all
alterparam start_up = 0
reset
echo "range = $range"
