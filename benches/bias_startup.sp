bias start-up: analog supply ramped from zero in 1 us and in 100 us
.include blocks/buffer.spice
.param tramp=1u

vdd vdd 0 {vdd}
vsupply vdda 0 pwl(0 0 {tramp} {vdda})
xbias vbp vdda 0 vdda 0 bias

* buffer as the load on vbp, in unity gain
vfollow follow_src 0 0.6
rfollow follow_src follow_in 1k
xbuf follow_in follow_out follow_out vbp 0 vdda 0 buffer
xfollow_load follow_out 0 cap_cmim w=25.8u l=25.8u

* reference read through one more current-source unit
xprobe probe vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
vprobe probe probe_load 0
xprobe_load probe_load probe_load 0 0 sg13_hv_nmos w=4u l=2u ng=1

.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vprobe) v(vbp)

* every node starts from zero, so the zero-current state stays reachable
tran 5n 20u 0 5n uic
let ramp = 1u
let signal = i(vprobe)
let band = 0.05
source benches/measure/settled.ctl
let start_us = 1e6 * (settled - 0.9 * ramp)
let final_ua = 1e6 * final
set fast_start = $&start_us
set fast_final = $&final_ua

alterparam tramp=100u
reset
tran 50n 130u 0 20n uic
let ramp = 100u
let signal = i(vprobe)
let band = 0.05
source benches/measure/settled.ctl
let start_us = 1e6 * (settled - 0.9 * ramp)
let final_ua = 1e6 * final

* a start before the supply reaches 90 % counts as zero
let fast_start_us = $fast_start * ($fast_start gt 0.01) + 0
let slow_start_us = start_us * (start_us gt 0.01) + 0
let t_start_us = fast_start_us + (slow_start_us - fast_start_us) * (slow_start_us gt fast_start_us)
let fast_iref_ua = $fast_final
let slow_iref_ua = final_ua
let iref_ua = fast_iref_ua + (slow_iref_ua - fast_iref_ua) * (slow_iref_ua lt fast_iref_ua)
echo "iref_fast_ua = $&fast_iref_ua"
echo "iref_slow_ua = $&slow_iref_ua"
echo "t_start_us = $&t_start_us"
echo "iref_ua = $&iref_ua"
.endc
.end
