quellis start-up: analog supply ramped from zero, then the switch supply after it
.include benches/quellis_th_wired.spice
.param tramp=1u

* bias and buffer from a ramped analog supply, every node from zero
vsupply vdda_ramp 0 pwl(0 0 {tramp} {vdda})
xbias vbp vdda_ramp 0 vdda_ramp 0 bias
vfollow follow_src 0 0.6
rfollow follow_src follow_in 1k
xbuf follow_in follow_out follow_out vbp 0 vdda_ramp 0 buffer
xfollow_load follow_out 0 cap_cmim w=25.8u l=25.8u
cwire vbp 0 20f

* reference read through one more current-source unit
xprobe probe vbp vdda_ramp vdda_ramp sg13_hv_pmos w=10u l=2u ng=1
vprobe probe probe_load 0
xprobe_load probe_load probe_load 0 0 sg13_hv_nmos w=4u l=2u ng=1

* whole circuit: vdda ramped as the bias, 1.0 V at the input, vdd held off until 20 us after
* the ramp and then ramped in 1 us, with en tied to vdd. The enable block's vdd detector
* takes about 10 us to charge after a fast ramp, so the off current is read after it
vdda_whole vdda_whole 0 pwl(0 0 {tramp} {vdda})
vdd vdd 0 pwl(0 0 {tramp + 20u} 0 {tramp + 21u} {vdd})
vclkin clkin 0 0
xclk clk clkin vdd 0 sg13g2_inv_1
vsrc src 0 1.0
rsrc src vin 1k
xdut vin clk vdd vout vdd vdda_whole 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vprobe) i(vdd) i(vdda_whole) v(vout) v(xdut.off) v(vdda_whole)

* fast ramp, with the whole circuit
tran 5n 40u 0 5n uic
let ramp = 1u
let signal = i(vprobe)
let band = 0.05
source benches/measure/settled.ctl
let start_us = 1e6 * (settled - 0.9 * ramp)
let final_ua = 1e6 * final
set fast_start = $&start_us
set fast_final = $&final_ua

* vdda current with vdd still absent, which the enable block's off state holds to leakage.
* Both runs use the same names, so each is set to a failing value before its measure
meas tran vdda_early_avg avg i(vdda_whole) from=2u to=3u
let vdda_early_ua = -1e6 * vdda_early_avg
echo "vdda_early_ua = $&vdda_early_ua"
let vdda_off_avg = -1
meas tran vdda_off_avg avg i(vdda_whole) from=20u to=21u
let vdda_off_fast_ua = -1e6 * vdda_off_avg
set vdda_off_fast = $&vdda_off_fast_ua
let off_before_vdd = -1
meas tran off_before_vdd find v(xdut.off) at=20.9u
let off_fast_v = off_before_vdd
set off_fast = $&off_fast_v

* current into vdd while it is off, and the output once it is up
meas tran vdd_off_peak max i(vdd) from=0 to=21u
let vdd_off_ua = 1e6 * vdd_off_peak
echo "i_vdd_off_ua = $&vdd_off_ua"
meas tran vout_end find v(vout) at=39.9u
let vout_err_mv = 1000 * abs(vout_end - 1.0)
echo "vout_err_mv = $&vout_err_mv"

* slow ramp. the largest step is 20 ns, because with longer steps the solver stalls
* on the extracted core at ss with bcs passives
alterparam tramp=100u
reset
tran 50n 130u 0 20n uic
let ramp = 100u
let signal = i(vprobe)
let band = 0.05
source benches/measure/settled.ctl
let start_us = 1e6 * (settled - 0.9 * ramp)
let final_ua = 1e6 * final
let vdda_off_avg = -1
meas tran vdda_off_avg avg i(vdda_whole) from=119u to=120u
let vdda_off_slow_ua = -1e6 * vdda_off_avg
let off_before_vdd = -1
meas tran off_before_vdd find v(xdut.off) at=119.9u
let off_slow_v = off_before_vdd

* a start before the supply reaches 90 %, or within the 10 ns below the time step, counts as zero
let fast_start_us = $fast_start * ($fast_start gt 0.01) + 0
let slow_start_us = start_us * (start_us gt 0.01) + 0
let t_start_us = fast_start_us + (slow_start_us - fast_start_us) * (slow_start_us gt fast_start_us)
let fast_iref_ua = $fast_final
let slow_iref_ua = final_ua
let iref_ua = fast_iref_ua + (slow_iref_ua - fast_iref_ua) * (slow_iref_ua lt fast_iref_ua)
echo "t_start_fast_us = $&fast_start_us"
echo "t_start_slow_us = $&slow_start_us"
echo "iref_fast_ua = $&fast_iref_ua"
echo "iref_slow_ua = $&slow_iref_ua"
let vdda_off_fast_ua = $vdda_off_fast
let vdda_off_ua = max(vdda_off_fast_ua, vdda_off_slow_ua)
echo "vdda_off_fast_ua = $&vdda_off_fast_ua"
echo "vdda_off_slow_ua = $&vdda_off_slow_ua"
echo "vdda_off_ua = $&vdda_off_ua"
let off_fast_v = $off_fast
echo "off_fast_v = $&off_fast_v"
echo "off_slow_v = $&off_slow_v"
echo "t_start_us = $&t_start_us"
echo "iref_ua = $&iref_ua"
.endc
.end
