quellis droop: 600 ns holds with the input at the far end of the range
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* the input steps 5 ns into each hold, once the dummies have closed, so the leakage
* is read apart from the step that vin couples into the floating hold node
vsrc src 0 pwl(0 0.2 405n 0.2 406n 1.0 1405n 1.0 1406n 0.2)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(xdut.hold)
tran 0.2n 2u

* before the step, once vin has settled, and at the end of each hold
let low_before = 1e3
let low_settled = -1e3
let low_end = 1e3
let high_before = -1e3
let high_settled = 1e3
let high_end = -1e3
meas tran low_before find v(xdut.hold) at=404.5n
meas tran low_settled find v(xdut.hold) at=470n
meas tran low_end find v(xdut.hold) at=999n
meas tran high_before find v(xdut.hold) at=1404.5n
meas tran high_settled find v(xdut.hold) at=1470n
meas tran high_end find v(xdut.hold) at=1999n

* leakage from 470 ns to the end of hold, scaled to 600 ns
let low_rate = (low_end - low_settled) / 529n
let high_rate = (high_end - high_settled) / 529n
let low_droop = low_rate * 600n * 1000
let high_droop = high_rate * 600n * 1000

* the step across the input move, less the leakage over the same 65.5 ns
let low_coupled = (low_settled - low_before - low_rate * 65.5n) * 1000
let high_coupled = (high_settled - high_before - high_rate * 65.5n) * 1000

let values = vector(2)
let values[0] = low_droop
let values[1] = high_droop
source benches/measure/worst.ctl
let droop_worst = worst
let values[0] = low_coupled
let values[1] = high_coupled
source benches/measure/worst.ctl
let coupled_worst = worst
let droop_magnitude = abs(droop_worst)
let coupled_magnitude = abs(coupled_worst)
echo "droop_low_mv = $&low_droop"
echo "droop_high_mv = $&high_droop"
echo "feedthrough_low_mv = $&low_coupled"
echo "feedthrough_high_mv = $&high_coupled"
echo "droop_mv = $&droop_magnitude"
echo "feedthrough_mv = $&coupled_magnitude"
.endc
.end
