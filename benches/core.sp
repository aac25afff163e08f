quellis core: pedestal at the hold node, five levels, one sampling edge each
.include blocks/nonoverlap.spice
.include blocks/buffer.spice
.include blocks/bias.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 1.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1
xphase clk vdd p1 p2 vdd 0 nonoverlap
cwire_p1 p1 0 10f
cwire_p2 p2 0 10f

* levels move in 300 ns into the hold before their own track
vsrc src 0 pwl(0 0.2 1.700u 0.2 1.701u 0.4 2.700u 0.4 2.701u 0.6 3.700u 0.6 3.701u 0.8
+ 4.700u 0.8 4.701u 1.0)
rsrc src vin 1k

xcore vin hold p1 p2 vdd 0 sampler

* the buffer as the hold node's load, in its loop with the next stage
xbias vbp vdda 0 vdda 0 bias
xbuf hold vout vout vbp 0 vdda 0 buffer
cwire_vbp vbp 0 20f
cwire_vout vout 0 20f
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
save v(hold)
tran 0.2n 5.6u

* hold node 100 ns into hold less the hold node at the end of track
let values = vector(5)
let k = 0
while k < 5
  let tedge = 1.4u + k * 1u
  let tbefore = tedge - 1n
  let tafter = tedge + 100n
  let before = 1e3
  let after = -1e3
  meas tran before find v(hold) at=$&tbefore
  meas tran after find v(hold) at=$&tafter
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
