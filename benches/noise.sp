quellis noise: sampled kT/C in track at the hold node, buffer in hold at the output
.include blocks/quellis_th.spice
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

.control
* the summary flag keeps each device's integrated noise for noise_parts.tcl
noise v(xdut.hold) vsrc dec 20 1k 1g 1
setplot noise2
print all > noise_track.txt
let track = sqrt(onoise_total^2) * 1e6
echo "vn_track_uvrms = $&track"

alterparam clkhold = 1
reset
noise v(vout) vsrc dec 20 1k 1g 1
setplot noise4
print all > noise_hold.txt
let hold = sqrt(onoise_total^2) * 1e6
echo "vn_hold_uvrms = $&hold"

let total = sqrt(noise2.track^2 + hold^2)
echo "vn_uvrms = $&total"
.endc
.end
