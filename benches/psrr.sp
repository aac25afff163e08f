quellis supply rejection: vout against ripple on vdd and on vdda alone, in hold and in track
.include benches/quellis_th_wired.spice
.param clkhold=1 ripple_vdd=1 ripple_vdda=0 probe=0

vdd vdd 0 dc {vdd} ac {ripple_vdd}
vdda vdda 0 dc {vdda} ac {ripple_vdda}

* controller side, on a supply of its own so that only the IP's pins carry the ripple
vdrive drive 0 {vdd}
vclkin clkin 0 {clkhold * vdd}
xclk clk clkin drive 0 sg13g2_inv_1

* 0.6 V, where the off switch conducts least
vsrc src 0 0.6
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

* in hold the floating hold node's DC value is set by leakage alone, and at ss_cold it has a
* second solution near vss that the supply ramp can reach, so the search starts at the
* sampled value
.nodeset v(xdut.hold)=0.6

* current into the hold node, for its capacitance in the probe run alone
iprobe 0 xdut.hold dc 0 ac {probe}

.control
source benches/ramp_op.ctl

* hold: clk low and the hold node floating, so its voltage is set by leakage alone. Below
* about 10 kHz the hold figures follow the leakage of a node that floats for good, which a
* hold of 600 ns never sees
op
let held = v(xdut.hold)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let hold_ok = (p1 lt 0.1 * v(vdd)) & (p2 gt 0.9 * v(vdd))
echo "hold_op_v = $&held"
echo "hold_p1_v = $&p1"
echo "hold_p2_v = $&p2"
set hold_ok = "$&hold_ok"

* hold, ripple on vdd
ac dec 20 1k 100meg
let valid = $hold_ok
let transfer = v(vout) / v(vdd)
set figure = hold_vdd
source benches/measure/rejection.ctl
let transfer = v(xdut.hold) / v(vdd)
set figure = hold_vdd_node
source benches/measure/rejection.ctl
set ratio_vdd = "$&gain_1meg"

* hold, ripple on vdda
alterparam ripple_vdd = 0
alterparam ripple_vdda = 1
reset
source benches/ramp_op.ctl
ac dec 20 1k 100meg
let valid = $hold_ok
let transfer = v(vout) / v(vdda)
set figure = hold_vdda
source benches/measure/rejection.ctl
let transfer = v(xdut.hold) / v(vdda)
set figure = hold_vdda_node
source benches/measure/rejection.ctl
set ratio_vdda = "$&gain_1meg"

* hold node capacitance from 1 A of AC current, read at 1 MHz, and the supplies' coupling into it
alterparam ripple_vdda = 0
alterparam probe = 1
reset
source benches/ramp_op.ctl
if $hold_ok
  ac dec 20 1k 100meg
  let impedance = mag(v(xdut.hold))
  let z_hold_ohm = -1
  meas ac z_hold_ohm find impedance at=1meg
  let c_hold = 1 / (2 * pi * 1e6 * z_hold_ohm)
  let c_hold_pf = c_hold * 1e12
  let c_vdd_ff = $ratio_vdd * c_hold * 1e15
  let c_vdda_ff = $ratio_vdda * c_hold * 1e15
  let measured = z_hold_ohm gt 0
else
  let measured = 0
end
if measured
  echo "c_hold_pf = $&c_hold_pf"
else
  echo "c_hold_pf = failed"
end
if measured & ($ratio_vdd gt 0)
  echo "c_vdd_hold_ff = $&c_vdd_ff"
else
  echo "c_vdd_hold_ff = failed"
end
if measured & ($ratio_vdda gt 0)
  echo "c_vdda_hold_ff = $&c_vdda_ff"
else
  echo "c_vdda_hold_ff = failed"
end

* track: clk high
alterparam probe = 0
alterparam clkhold = 0
alterparam ripple_vdd = 1
reset
source benches/ramp_op.ctl
op
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let track_ok = (p1 gt 0.9 * v(vdd)) & (p2 lt 0.1 * v(vdd))
echo "track_p1_v = $&p1"
echo "track_p2_v = $&p2"
set track_ok = "$&track_ok"

* track, ripple on vdd
ac dec 20 1k 100meg
let valid = $track_ok
let transfer = v(vout) / v(vdd)
set figure = track_vdd
source benches/measure/rejection.ctl

* track, ripple on vdda
alterparam ripple_vdd = 0
alterparam ripple_vdda = 1
reset
source benches/ramp_op.ctl
ac dec 20 1k 100meg
let valid = $track_ok
let transfer = v(vout) / v(vdda)
set figure = track_vdda
source benches/measure/rejection.ctl
.endc
.end
