quellis spectrum: 64 held samples of a tone in bin 31 at 1 MS/s
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* clock: the kit inverter turns the controller pulse into clk, high in track
vclkin clkin 0 pulse(0 {vdd} 1.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* input: 0.8 Vpp about 0.6 V at 31/64 MHz
vsrc src 0 sin(0.6 0.4 484.375k)
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout)
tran 0.2n 66u

* held output 2 ns before each hold ends, after two warm-up periods
let k = 0
while k < 64
  let tread = 2.998u + k * 1u
  let held = 1e3
  meas tran held find v(vout) at=$&tread
  echo "sample_$&k = $&held"
  let k = k + 1
end
.endc
.end
