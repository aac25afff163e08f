*ng_script
* least non-overlap between vector main and vector dummy, each on while above threshold,
* into nov (s) with its time, nov_time, and the number of gaps read, nov_count. Every turn-on
* of one while the other is off gives the gap from the other's last turn-off. A turn-on while
* the other is on gives an overlap, counted as minus its length. A pulse that never crosses
* threshold is no edge, and one that crosses makes two. Without a single gap there is no nov
unlet nov nov_time nov_count signal
let signal = main
source benches/measure/edges.ctl
if length(edge_count) = 1
  let nov_main_times = edge_times
  let nov_main_signs = edge_signs
  let nov_main_count = edge_count
  unlet signal
  let signal = dummy
  source benches/measure/edges.ctl
end
if length(edge_count) = 1
  let nov_dummy_times = edge_times
  let nov_dummy_signs = edge_signs
  let nov_dummy_count = edge_count

  * state at the first point; -1 is a turn-off or overlap not seen yet
  let nov_main_on = main[0] gt threshold
  let nov_dummy_on = dummy[0] gt threshold
  let nov_main_off = -1
  let nov_dummy_off = -1
  let nov_overlap = -1
  if nov_main_on & nov_dummy_on
    let nov_overlap = time[0]
  end
  let nov_least = 1
  let nov_least_time = -1
  let nov_gaps = 0

  * both edge lists merged in time order
  let nov_i = 0
  let nov_j = 0
  while nov_i < nov_main_count | nov_j < nov_dummy_count
    let nov_gap = 1
    let nov_main_next = 1
    if nov_i < nov_main_count
      if nov_j < nov_dummy_count
        let nov_main_next = nov_main_times[nov_i] le nov_dummy_times[nov_j]
      end
    else
      let nov_main_next = 0
    end
    if nov_main_next
      let nov_t = nov_main_times[nov_i]
      let nov_rising = nov_main_signs[nov_i] gt 0
      let nov_other_on = nov_dummy_on
      let nov_other_off = nov_dummy_off
      let nov_main_on = nov_rising
      if nov_rising = 0
        let nov_main_off = nov_t
      end
      let nov_i = nov_i + 1
    else
      let nov_t = nov_dummy_times[nov_j]
      let nov_rising = nov_dummy_signs[nov_j] gt 0
      let nov_other_on = nov_main_on
      let nov_other_off = nov_main_off
      let nov_dummy_on = nov_rising
      if nov_rising = 0
        let nov_dummy_off = nov_t
      end
      let nov_j = nov_j + 1
    end

    if nov_rising & nov_other_on
      let nov_overlap = nov_t
    end
    if nov_rising & (nov_other_on = 0) & (nov_other_off >= 0)
      let nov_gap = nov_t - nov_other_off
    end
    if (nov_rising = 0) & nov_other_on & (nov_overlap >= 0)
      let nov_gap = nov_overlap - nov_t
      let nov_overlap = -1
    end
    if nov_gap < 1
      let nov_gaps = nov_gaps + 1
      if nov_gap < nov_least
        let nov_least = nov_gap
        let nov_least_time = nov_t
      end
    end
  end

  if nov_gaps > 0
    let nov = nov_least
    let nov_time = nov_least_time
    let nov_count = nov_gaps
  else
    echo "Error: nonoverlap: no gap between main and dummy"
  end
end
