*ng_script
* |transfer| of the current ac plot in dB at each decade from 1 kHz to 100 MHz, its largest
* value over that band, and the ripple (mV peak) at 1 MHz that moves the output by half an
* LSB of 0.8 V over 1024 codes. Each is echoed as {$figure}_db_1k and so on, or as failed
* unless valid is 1 and the sweep holds the point. Into levels (dB), gain_1meg (-1 where
* missing), worst_db, ripple_mv and printed, the count echoed as numbers
let magnitude = mag(transfer)
let mode_ok = valid
let frequencies = real(frequency)
let levels = vector(6)
let gain_1meg = -1
let complete = 1
let column = 0

* the count stays undefined when an input is missing
let printed = 0 * length(magnitude) * length(mode_ok)

* decade points, taken only where the sweep lands on them
foreach point 1k 10k 100k 1meg 10meg 100meg
  let distance = abs(log10(frequencies / $point))
  let nearest = vecmin(distance)
  let gain = vecmax(magnitude * (distance le nearest))
  let found = (nearest lt 1e-6) & (gain gt 0)
  if found & mode_ok
    let level = 20 * log10(gain)
    let levels[column] = level
    let printed = printed + 1
    echo "{$figure}_db_$point = $&level"
  else
    let complete = 0
    let levels[column] = 1e3
    echo "{$figure}_db_$point = failed"
  end
  if found & (column eq 3)
    let gain_1meg = gain
  end
  let column = column + 1
end

* worst over the band, only when every decade point was found
let inside = (frequencies gt 999.999) & (frequencies lt 100.0001e6)
let largest = vecmax(magnitude * inside)
let worst_db = 1e3
if complete & (largest gt 0)
  let worst_db = 20 * log10(largest)
  let printed = printed + 1
  echo "{$figure}_worst_db = $&worst_db"
else
  echo "{$figure}_worst_db = failed"
end

* ripple at 1 MHz for 0.390625 mV at the output
let ripple_mv = -1
if mode_ok & (gain_1meg gt 0)
  let ripple_mv = 0.8 / 1024 / 2 * 1e3 / gain_1meg
  let printed = printed + 1
  echo "{$figure}_ripple_mv_1meg = $&ripple_mv"
else
  echo "{$figure}_ripple_mv_1meg = failed"
end
