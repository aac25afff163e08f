quellis function: nine held levels at 1 MS/s with 400 ns of track
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* clock: the kit inverter turns the controller pulse into clk, high in track
vclkin clkin 0 pulse(0 {vdd} 1.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* input: each level moves in 300 ns into the hold before its own track
vsrc src 0 pwl(0 0.6 1.700u 0.6 1.701u 0.2 2.700u 0.2 2.701u 1.0 3.700u 1.0 3.701u 0.3
+ 4.700u 0.3 4.701u 0.9 5.700u 0.9 5.701u 0.4 6.700u 0.4 6.701u 0.8 7.700u 0.8 7.701u 0.5
+ 8.700u 0.5 8.701u 0.7)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout) v(vdd) v(vdda) i(vdd) i(vdda)
tran 0.2n 10u

* held output against level, 2 ns before each hold ends
compose level values 0.6 0.2 1.0 0.3 0.9 0.4 0.8 0.5 0.7
let values = vector(9)
let k = 0
while k < 9
  let tread = 1.998u + k * 1u
  let held = 1e3
  meas tran held find v(vout) at=$&tread
  let lk = level[k]
  let error = (held - lk) * 1000
  echo "err_$&k = $&error"
  let values[k] = error
  let k = k + 1
end
source benches/measure/worst.ctl
let magnitude = abs(worst)
echo "err_mv = $&magnitude"

* output movement in the 5 ns after clk rises, which the next stage must not sample
let largest = 0
let k = 0
while k < 8
  let tedge = 2.0u + k * 1u
  let tbefore = tedge - 2n
  let tafter = tedge + 5n
  meas tran before find v(vout) at=$&tbefore
  meas tran after find v(vout) at=$&tafter
  let moved = abs(after - before) * 1000
  if moved > largest
    let largest = moved
  end
  let k = k + 1
end
echo "edge_step_mv = $&largest"

* both supplies over nine whole periods
let supply_vdd = -v(vdd) * i(vdd) * 1e6
let supply_vdda = -v(vdda) * i(vdda) * 1e6
meas tran pdd avg supply_vdd from=1u to=10u
meas tran pdda avg supply_vdda from=1u to=10u
let power = pdd + pdda
echo "p_vdd_uw = $&pdd"
echo "p_vdda_uw = $&pdda"
echo "p_uw = $&power"
.endc
.end
