quellis power-down current with the clock running, read soon after en falls
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* controller side, on a supply of its own so that its cells' leakage is not counted
vdrive drive 0 {vdd}

* clk running at 1 MHz, high for the first 400 ns of each period; en falls in track at 1.2 us
vclkin clkin 0 pulse(0 {vdd} 0.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin drive 0 sg13g2_inv_1
ven_in en_in 0 pwl(0 0 1.2u 0 1.2005u {vdd})
xen en en_in drive 0 sg13g2_inv_1

vsrc src 0 0.2
rsrc src vin 1k

xdut vin clk en vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout) v(en) v(clk) i(vdd) i(vdda)
tran 1n 5.2u 0 2n

* two whole periods from 2 us after en falls
let supply = -(i(vdd) + i(vdda)) * 1e6
let supply_vdd = -i(vdd) * 1e6
let supply_vdda = -i(vdda) * 1e6
let total = -1
let part_vdd = -1
let part_vdda = -1
meas tran total avg supply from=3.2u to=5.2u
meas tran part_vdd avg supply_vdd from=3.2u to=5.2u
meas tran part_vdda avg supply_vdda from=3.2u to=5.2u
if total = -1 | part_vdd = -1 | part_vdda = -1
  echo "Error: the power-down current was not read"
end

* the clock must reach the circuit, and en must have fallen
let clk_rises = 0
let en_level = 1e3
meas tran clk_rises when v(clk)=0.6 rise=last
meas tran en_level find v(en) at=3.2u
if clk_rises < 5u | en_level > 0.1
  echo "Error: clk stopped or en did not fall"
end
echo "pd_vdd_ua = $&part_vdd"
echo "pd_vdda_ua = $&part_vdda"
echo "pd_ua = $&total"
.endc
.end
