quellis noise: sampled kT/C in track at the hold node, buffer in hold at the output
.include benches/quellis_th_wired.spice
.param clkhold=0

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* static clock: controller input low is track, high is hold
vclkin clkin 0 {clkhold * vdd}
xclk clk clkin vdd 0 sg13g2_inv_1

* 0.6 V, where the off switch conducts least
vsrc src 0 dc 0.6 ac 1
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

* in hold the floating hold node's DC value is set by leakage alone, and at ss_cold it has a
* second solution near vss that the supply ramp can reach, so the search starts at the
* sampled value
.nodeset v(xdut.hold)=0.6

.control
source benches/ramp_op.ctl
* phases at the operating point, since a noise figure of the other state would pass unseen
op
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let track_ok = (p1 gt 0.9 * v(vdd)) & (p2 lt 0.1 * v(vdd))
echo "track_p1_v = $&p1"
echo "track_p2_v = $&p2"
set track_ok = "$&track_ok"

* the summary flag keeps each device's integrated noise for noise_parts.tcl, which
* fails without its file, so the file is written only in the state it describes
noise v(xdut.hold) vsrc dec 20 1k 1g 1
setplot noise2
if $track_ok
  print all > noise_track.txt
  let track = sqrt(onoise_total^2) * 1e6
  echo "vn_track_uvrms = $&track"
else
  echo "vn_track_uvrms = failed"
end

alterparam clkhold = 1
reset
source benches/ramp_op.ctl
op
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let hold_ok = (p1 lt 0.1 * v(vdd)) & (p2 gt 0.9 * v(vdd))
echo "hold_p1_v = $&p1"
echo "hold_p2_v = $&p2"
set hold_ok = "$&hold_ok"

noise v(vout) vsrc dec 20 1k 1g 1
setplot noise4
if $hold_ok
  print all > noise_hold.txt
  let hold = sqrt(onoise_total^2) * 1e6
  echo "vn_hold_uvrms = $&hold"
else
  echo "vn_hold_uvrms = failed"
end

if $track_ok & $hold_ok
  let total = sqrt(noise2.track^2 + hold^2)
  echo "vn_uvrms = $&total"
else
  echo "vn_uvrms = failed"
end
.endc
.end
