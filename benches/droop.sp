quellis droop: 600 ns holds with the input at the far end of the range
.include blocks/quellis_th.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* the input moves 20 ns into each hold, so its coupling into the held value counts
vsrc src 0 pwl(0 0.2 420n 0.2 421n 1.0 1420n 1.0 1421n 0.2)
rsrc src vin 1k

xdut vin clk vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
save v(xdut.hold)
tran 0.2n 2u
let low_start = 1e3
let low_end = -1e3
let high_start = 1e3
let high_end = -1e3
meas tran low_start find v(xdut.hold) at=410n
meas tran low_end find v(xdut.hold) at=999n
meas tran high_start find v(xdut.hold) at=1410n
meas tran high_end find v(xdut.hold) at=1999n
let low_droop = (low_end - low_start) * 1000
let high_droop = (high_end - high_start) * 1000
let values = vector(2)
let values[0] = low_droop
let values[1] = high_droop
source benches/measure/worst.ctl
let magnitude = abs(worst)
echo "droop_low_mv = $&low_droop"
echo "droop_high_mv = $&high_droop"
echo "droop_mv = $&magnitude"
.endc
.end
