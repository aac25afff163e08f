quellis kickback: the vin pin and its driver as track begins after a full-scale change in hold
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* track to 0.4 us, hold to 1.0 us, track to 1.4 us, hold to 2.0 us, track to 2.4 us
vclkin clkin 0 pulse(0 {vdd} 0.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* 0.2 V held while the input rises to 1.0 V, then 1.0 V held while it falls to 0.2 V
vsrc src 0 pwl(0 0.2 0.5u 0.2 0.501u 1.0 1.5u 1.0 1.501u 0.2)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vin) v(src) v(clk) v(vdd)
tran 0.1n 2.45u 0 0.1n

let half = 0.5 * v(vdd)[0]
let drive = (v(src) - v(vin)) * 1e6 / 1e3
let signal = v(vin)
let band = 0.39m
let woke_band = 10m

* the tracks from 1 us, after the input rose, and from 2 us, after it fell. The shared
* measures use k as their own index, so they are run after this loop
let starts = vector(2)
let jumps_low = vector(2)
let jumps_high = vector(2)
let drive_low = vector(2)
let drive_high = vector(2)
let finals = vector(2)
let levels = vector(2)
let k = 0
while k < 2
  let t_clk = -1
  let from = 0.9u + k * 1u
  meas tran t_clk when v(clk)=$&half rise=1 td=$&from
  let t_before = t_clk - 2n
  let t_after = t_clk + 100n
  let stop = t_clk + 390n

  let before = 1e3
  let lowest = 1e3
  let highest = -1e3
  let least = 1e9
  let most = -1e9
  let final = 1e3
  let level = -1e3
  meas tran before find v(vin) at=$&t_before
  meas tran lowest min v(vin) from=$&t_clk to=$&t_after
  meas tran highest max v(vin) from=$&t_clk to=$&t_after
  meas tran least min drive from=$&t_clk to=$&t_after
  meas tran most max drive from=$&t_clk to=$&t_after
  meas tran final find v(vin) at=$&stop
  meas tran level find v(src) at=$&stop
  if t_clk < 0 | before > 100 | lowest > 100 | highest < -100 | least > 1e8 | most < -1e8 | final > 100 | level < -100
    echo "Error: kickback measure $&k found nothing"
  end

  let starts[k] = t_clk
  let jumps_low[k] = (lowest - before) * 1e3
  let jumps_high[k] = (highest - before) * 1e3
  let drive_low[k] = least
  let drive_high[k] = most
  let finals[k] = final
  let levels[k] = level
  let k = k + 1
end

* jump and driver current, the extreme of either sign
let values = vector(2)
let values[0] = jumps_low[0]
let values[1] = jumps_high[0]
source benches/measure/worst.ctl
let jump_rising_mv = worst
let values[0] = jumps_low[1]
let values[1] = jumps_high[1]
source benches/measure/worst.ctl
let jump_falling_mv = worst
let values[0] = drive_low[0]
let values[1] = drive_high[0]
source benches/measure/worst.ctl
let peak_rising_ua = worst
let values[0] = drive_low[1]
let values[1] = drive_high[1]
source benches/measure/worst.ctl
let peak_falling_ua = worst

* recovery to the pin's value 390 ns into track; a pin that ends more than 10 mV from its
* source counts the whole window
let start = starts[0]
let stop = start + 390n
let final = finals[0]
let level = levels[0]
source benches/measure/wake.ctl
let recovery_rising_ns = wake * 1e9
let start = starts[1]
let stop = start + 390n
let final = finals[1]
let level = levels[1]
source benches/measure/wake.ctl
let recovery_falling_ns = wake * 1e9

echo "jump_rising_mv = $&jump_rising_mv"
echo "jump_falling_mv = $&jump_falling_mv"
echo "peak_rising_ua = $&peak_rising_ua"
echo "peak_falling_ua = $&peak_falling_ua"
echo "recovery_rising_ns = $&recovery_rising_ns"
echo "recovery_falling_ns = $&recovery_falling_ns"

let values[0] = jump_rising_mv
let values[1] = jump_falling_mv
source benches/measure/worst.ctl
let jump_mv = abs(worst)
let values[0] = peak_rising_ua
let values[1] = peak_falling_ua
source benches/measure/worst.ctl
let peak_ua = abs(worst)
let recovery_ns = max(recovery_rising_ns, recovery_falling_ns)
echo "jump_mv = $&jump_mv"
echo "peak_ua = $&peak_ua"
echo "recovery_ns = $&recovery_ns"
.endc
.end
