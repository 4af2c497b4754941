* template of the range choice of a part enabled at hot_temp and hot_vdd and then moved to the
* corner's own temperature and supply without a new enable, expanded per bench by
* benches/seed_nodes.py into build/seed/BENCH_cooled.spice; the control section sets both before it
*
* each phase starts the loop in its range and follows the logic: one range wider while the ceiling
* is set, one range narrower while the room flag of the range is set, back wider for good if the
* ceiling trips after that, and under the floor a new search from the narrowest range. the hot
* phase starts a fresh enable in the narrowest range, and the moved part keeps the range it ends in
* ngspice keeps an option temp only until the next reset, which returns to the corner's .temp, so
* each hot start-up sets it again
let corner_vdd = @vdd[dc]
set vdd_corner = "$&corner_vdd"
alterparam start_up = 1
set range = 2
foreach phase 1 2
  if $phase eq 1
    alterparam vdd = $hot_vdd
  else
    alterparam vdd = $vdd_corner
  end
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
      if $phase eq 1
        option temp = $hot_temp
      end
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
  if $phase eq 1
    set range_hot = $range
    echo "range_hot = $range_hot"
  end
end
.include SEED
destroy all
alterparam start_up = 0
reset
echo "range = $range"
