quellis overload: the input at 0 V or vdd during a hold and for three periods, then back in range
.include benches/quellis_th_wired.spice
.param vlevel=0.2 overload=0

* overload 0 drives the input to 0 V, overload 1 to vdd. Each is set against the same hold
* with the input at the nearer end of the range
.param vover={overload * vdd}
.param vedge={0.2 + 0.8 * overload}

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* track 0.4 us and hold 0.6 us of every microsecond, from track at time zero
vclkin clkin 0 pulse(0 {vdd} 0.4u 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

* clean sample in the first hold, in-range step 5 ns into the second, back to the level in
* the third, overload 5 ns into the fourth and for the next three tracks, back to the level
* 300 ns into the seventh hold, and the first in-range sample in the eighth
vsrc src 0 pwl(0 {vlevel} 1.405u {vlevel} 1.406u {vedge} 2.7u {vedge} 2.701u {vlevel}
+ 3.405u {vlevel} 3.406u {vover} 6.7u {vover} 6.701u {vlevel})
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(vout) v(xdut.hold) v(vin) v(src)
tran 0.2n 8u

* output 100 ns into hold and 2 ns before it ends, and the hold node at the end
let clean_early = 1e3
let clean_end = 1e3
let clean_hold = 1e3
let after_early = -1e3
let after_end = -1e3
let after_hold = -1e3
meas tran clean_early find v(vout) at=0.5u
meas tran clean_end find v(vout) at=0.998u
meas tran clean_hold find v(xdut.hold) at=0.998u
meas tran after_early find v(vout) at=7.5u
meas tran after_end find v(vout) at=7.998u
meas tran after_hold find v(xdut.hold) at=7.998u
if clean_early > 100 | clean_end > 100 | clean_hold > 100 | after_early < -100 | after_end < -100 | after_hold < -100
  echo "Error: a sample before or after the overload was not found"
end

* shift over a hold from 100 ns in to its end, in range and with the input overloaded
let edge_out_start = 1e3
let edge_out_end = -1e3
let edge_hold_start = 1e3
let edge_hold_end = -1e3
let over_out_start = 1e3
let over_out_end = -1e3
let over_hold_start = 1e3
let over_hold_end = -1e3
meas tran edge_out_start find v(vout) at=1.5u
meas tran edge_out_end find v(vout) at=1.998u
meas tran edge_hold_start find v(xdut.hold) at=1.5u
meas tran edge_hold_end find v(xdut.hold) at=1.998u
meas tran over_out_start find v(vout) at=3.5u
meas tran over_out_end find v(vout) at=3.998u
meas tran over_hold_start find v(xdut.hold) at=3.5u
meas tran over_hold_end find v(xdut.hold) at=3.998u
if edge_out_start > 100 | edge_out_end < -100 | edge_hold_start > 100 | edge_hold_end < -100
  echo "Error: the in-range hold was not found"
end
if over_out_start > 100 | over_out_end < -100 | over_hold_start > 100 | over_hold_end < -100
  echo "Error: the overloaded hold was not found"
end

let after_overload_early_mv = (after_early - clean_early) * 1e3
let after_overload_mv = (after_end - clean_end) * 1e3
let after_overload_hold_mv = (after_hold - clean_hold) * 1e3
let in_range_shift_mv = (edge_out_end - edge_out_start) * 1e3
let in_range_shift_hold_mv = (edge_hold_end - edge_hold_start) * 1e3
let overload_shift_mv = (over_out_end - over_out_start) * 1e3
let overload_shift_hold_mv = (over_hold_end - over_hold_start) * 1e3
let during_overload_mv = overload_shift_mv - in_range_shift_mv
let during_overload_hold_mv = overload_shift_hold_mv - in_range_shift_hold_mv
echo "after_overload_early_mv = $&after_overload_early_mv"
echo "after_overload_mv = $&after_overload_mv"
echo "after_overload_hold_mv = $&after_overload_hold_mv"
echo "in_range_shift_mv = $&in_range_shift_mv"
echo "in_range_shift_hold_mv = $&in_range_shift_hold_mv"
echo "overload_shift_mv = $&overload_shift_mv"
echo "overload_shift_hold_mv = $&overload_shift_hold_mv"
echo "during_overload_mv = $&during_overload_mv"
echo "during_overload_hold_mv = $&during_overload_hold_mv"
.endc
.end
