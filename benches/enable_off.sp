quellis enable block: off state from a ramped analog supply with vdd absent, then wake with vdd
.include blocks/bias.spice
.include blocks/buffer.spice
.param tramp=1u

* vdda ramped from zero; vdd and en held at 0 V until 20 us after the ramp, then ramped in 1 us
vvdda vdda 0 pwl(0 0 {tramp} {vdda})
vvdd vdd 0 pwl(0 0 {tramp + 20u} 0 {tramp + 21u} {vdd})
ven en 0 pwl(0 0 {tramp + 20u} 0 {tramp + 21u} {vdd})
xdut en on off vdd vdda 0 enable

* next stages as the whole circuit connects them, the buffer as a follower
xbias vbp on off vdda 0 bias
vsrc src 0 1.0
rsrc src inp 1k
xbuf inp out out vbp off vdda 0 buffer
xload out 0 cap_cmim w=25.8u l=25.8u
cwire_out out 0 20f
cwire_vbp vbp 0 20f

.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(off) v(on) v(vdda) i(vvdda)

* fast ramp, vdd rising at 21 us
tran 5n 30u 0 5n uic
let vdda_level = -1
let off_level = -1
let vdda_avg = 1
let off_fall = 1
meas tran vdda_level find v(vdda) at=20.9u
meas tran off_level find v(off) at=20.9u
meas tran vdda_avg avg i(vvdda) from=20u to=20.9u
let half = 0.5 * vdda_level
meas tran off_fall when v(off)=$&half fall=1 td=21u
let fast_ratio = off_level / vdda_level
let fast_ua = -1e6 * vdda_avg
let fast_us = 1e6 * (off_fall - 21u)
set fast_ratio = $&fast_ratio
set fast_ua = $&fast_ua
set fast_us = $&fast_us

* slow ramp, vdd rising at 120 us, in steps of at most 20 ns
alterparam tramp=100u
reset
tran 50n 130u 0 20n uic
let vdda_level = -1
let off_level = -1
let vdda_avg = 1
let off_fall = 1
meas tran vdda_level find v(vdda) at=119.9u
meas tran off_level find v(off) at=119.9u
meas tran vdda_avg avg i(vvdda) from=119u to=119.9u
let half = 0.5 * vdda_level
meas tran off_fall when v(off)=$&half fall=1 td=120u
let slow_ratio = off_level / vdda_level
let slow_ua = -1e6 * vdda_avg
let slow_us = 1e6 * (off_fall - 120u)

* worst of the two ramps
let fast_ratio = $fast_ratio
let fast_ua = $fast_ua
let fast_us = $fast_us
let off_ratio = min(fast_ratio, slow_ratio)
let vdda_off_ua = max(fast_ua, slow_ua)
let off_fall_us = max(fast_us, slow_us)
echo "off_ratio_fast = $&fast_ratio"
echo "off_ratio_slow = $&slow_ratio"
echo "vdda_off_fast_ua = $&fast_ua"
echo "vdda_off_slow_ua = $&slow_ua"
echo "off_fall_fast_us = $&fast_us"
echo "off_fall_slow_us = $&slow_us"
echo "off_ratio = $&off_ratio"
echo "vdda_off_ua = $&vdda_off_ua"
echo "off_fall_us = $&off_fall_us"
.endc
.end
