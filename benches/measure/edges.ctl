*ng_script
* crossings of vector signal through threshold, in time order, into edge_times, edge_signs
* (1 rising, -1 falling) and edge_count. Each time is interpolated between the two points on
* either side. A signal that is not one value a time point stops with an error and leaves no
* edges, and one that never crosses gives edge_count = 0
unlet edge_times edge_signs edge_count
let edge_points = length(time)
let edge_given = -1
let edge_given = length(signal)
if edge_given <> edge_points | edge_points < 2
  echo "Error: edges: signal has $&edge_given points against $&edge_points times"
else
  let edge_above = signal gt threshold
  let edge_step = edge_above[1,edge_points-1] - edge_above[0,edge_points-2]
  let edge_count = floor(mean(abs(edge_step)) * (edge_points - 1) + 0.5)

  * changed intervals sort first, in time order
  let edge_order = sortorder((1 - abs(edge_step)) * edge_points + vector(edge_points - 1))
  let edge_times = vector(max(edge_count, 1)) * 0 - 1
  let edge_signs = vector(max(edge_count, 1)) * 0
  let edge_k = 0
  while edge_k < edge_count
    let edge_i = edge_order[edge_k]
    let edge_v0 = signal[edge_i]
    let edge_v1 = signal[edge_i + 1]
    let edge_t0 = time[edge_i]
    let edge_t1 = time[edge_i + 1]
    let edge_times[edge_k] = edge_t0 + (threshold - edge_v0) / (edge_v1 - edge_v0) * (edge_t1 - edge_t0)
    let edge_signs[edge_k] = edge_step[edge_i]
    let edge_k = edge_k + 1
  end
end
