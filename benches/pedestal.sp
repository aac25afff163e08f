quellis pedestal: five levels, one sampling edge each
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 1.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* levels move in 300 ns into the hold before their own track
vsrc src 0 pwl(0 0.2 1.700u 0.2 1.701u 0.4 2.700u 0.4 2.701u 0.6 3.700u 0.6 3.701u 0.8
+ 4.700u 0.8 4.701u 1.0)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout)
tran 0.2n 5.6u

* output 100 ns into hold less output at the end of track
let values = vector(5)
let k = 0
while k < 5
  let tedge = 1.4u + k * 1u
  let tbefore = tedge - 1n
  let tafter = tedge + 100n
  let before = 1e3
  let after = -1e3
  meas tran before find v(vout) at=$&tbefore
  meas tran after find v(vout) at=$&tafter
  let step = (after - before) * 1000
  echo "ped_$&k = $&step"
  let values[k] = step
  let k = k + 1
end
source benches/measure/worst.ctl
let magnitude = abs(worst)
echo "ped_worst_mv = $&worst"
echo "ped_abs_mv = $&magnitude"
.endc
.end
