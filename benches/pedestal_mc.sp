quellis pedestal at one level, one sampling edge, for mismatch seeds
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 400n 0.5n 0.5n 1u 2u)
xclk clk clkin vdd 0 sg13g2_inv_1

vsrc src 0 {vlevel}
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout)
tran 0.2n 505n
let before = 1e3
let after = -1e3
meas tran before find v(vout) at=399n
meas tran after find v(vout) at=500n
let step = (after - before) * 1000
echo "ped_mv = $&step"
.endc
.end
