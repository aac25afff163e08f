*ng_script
* time from start to the last moment, before stop, that vector signal lies more than band from
* final, into wake. A signal whose final value is more than woke_band from level has not woken,
* and takes the whole window, stop - start
let outside = (abs(signal - final) gt band) * (time gt start) * (time lt stop)
let last_outside = vecmax(time * outside)
let woke = abs(final - level) lt woke_band
let wake = woke * (last_outside - start) + (1 - woke) * (stop - start)
