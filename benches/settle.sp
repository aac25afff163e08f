quellis settling: 0.8 V steps up and down in a 2 us track
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* controller input held low, so clk stays high (track) for the whole run
vclkin clkin 0 0
xclk clk clkin vdd 0 sg13g2_inv_1

vsrc src 0 pwl(0 0.2 1u 0.2 1.001u 1.0 3u 1.0 3.001u 0.2)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout)
tran 0.2n 4.95u
let rise_early = 1e3
let rise_final = -1e3
let fall_early = 1e3
let fall_final = -1e3
meas tran rise_early find v(vout) at=1.25u
meas tran rise_final find v(vout) at=2.9u
meas tran fall_early find v(vout) at=3.25u
meas tran fall_final find v(vout) at=4.9u
let rise_error = abs(rise_early - rise_final) * 1000
let fall_error = abs(fall_early - fall_final) * 1000
let worst = max(rise_error, fall_error)
echo "err_rise_mv = $&rise_error"
echo "err_fall_mv = $&fall_error"
echo "err_mv = $&worst"

* overshoot of the rising step, and each step's time from the input edge to the last
* moment vout lies more than 0.5 mV from its final value
let rise_peak = -1e3
let fall_dip = 1e3
meas tran rise_peak max v(vout) from=1u to=1.5u
meas tran fall_dip min v(vout) from=3u to=3.5u
let overshoot_rise = (rise_peak - rise_final) * 1000
let overshoot_fall = (fall_final - fall_dip) * 1000
let rise_window = (time gt 1u) * (time lt 2.9u)
let fall_window = (time gt 3u) * (time lt 4.9u)
let rise_out = (abs(v(vout) - rise_final) gt 0.5m) * rise_window
let fall_out = (abs(v(vout) - fall_final) gt 0.5m) * fall_window
let settle_rise = (vecmax(time * rise_out) - 1u) * 1e9
let settle_fall = (vecmax(time * fall_out) - 3u) * 1e9
echo "overshoot_rise_mv = $&overshoot_rise"
echo "overshoot_fall_mv = $&overshoot_fall"
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
wrdata step_response v(vout)
.endc
.end
