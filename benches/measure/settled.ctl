*ng_script
* time from which vector signal stays within band (a fraction) of its last value, into settled
let final = signal[length(signal) - 1]
let outside = abs(signal - final) gt band * abs(final)
let last_outside = vecmax(time * outside)
let after = time gt last_outside
let settled = vecmin(time * after + (1 - after) * time[length(time) - 1])
