quellis phase timing at the switch gates, loaded by the switch itself
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

vclkin clkin 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

vsrc src 0 0.6
rsrc src vin 1k

xdut vin clk vdd vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(clk) v(xdut.xcore.ph1) v(xdut.xcore.ph1b) v(xdut.xcore.ph2) v(xdut.xcore.ph2b) v(vdd)
tran 5p 1.5u 0 0.2n
let high = v(vdd)[0]
let v50 = 0.5 * high
let v10 = 0.1 * high
let v90 = 0.9 * high

* rising edges at 1.0 us (after td=0.05u), falling edges at 1.4 us (after td=1.05u);
* intervals by trig and targ keep full precision
meas tran d_sample trig v(clk) val=$&v50 fall=1 td=1.05u targ v(xdut.xcore.ph1) val=$&v50 fall=1 td=1.05u
meas tran d_nov_fall trig v(xdut.xcore.ph1) val=$&v50 fall=1 td=1.05u targ v(xdut.xcore.ph2) val=$&v50 rise=1 td=1.05u
meas tran d_nov_rise trig v(xdut.xcore.ph2) val=$&v50 fall=1 td=0.05u targ v(xdut.xcore.ph1) val=$&v50 rise=1 td=0.05u
meas tran d_novb_fall trig v(xdut.xcore.ph1b) val=$&v50 rise=1 td=1.05u targ v(xdut.xcore.ph2b) val=$&v50 fall=1 td=1.05u
meas tran d_novb_rise trig v(xdut.xcore.ph2b) val=$&v50 rise=1 td=0.05u targ v(xdut.xcore.ph1b) val=$&v50 fall=1 td=0.05u
meas tran d_skew_rise trig v(xdut.xcore.ph1) val=$&v50 rise=1 td=0.05u targ v(xdut.xcore.ph1b) val=$&v50 fall=1 td=0.05u
meas tran d_skew_fall trig v(xdut.xcore.ph1) val=$&v50 fall=1 td=1.05u targ v(xdut.xcore.ph1b) val=$&v50 rise=1 td=1.05u

* edges, 10 to 90 %
meas tran r1 trig v(xdut.xcore.ph1) val=$&v10 rise=1 td=0.05u targ v(xdut.xcore.ph1) val=$&v90 rise=1 td=0.05u
meas tran f1 trig v(xdut.xcore.ph1) val=$&v90 fall=1 td=1.05u targ v(xdut.xcore.ph1) val=$&v10 fall=1 td=1.05u
meas tran r1b trig v(xdut.xcore.ph1b) val=$&v10 rise=1 td=1.05u targ v(xdut.xcore.ph1b) val=$&v90 rise=1 td=1.05u
meas tran f1b trig v(xdut.xcore.ph1b) val=$&v90 fall=1 td=0.05u targ v(xdut.xcore.ph1b) val=$&v10 fall=1 td=0.05u
meas tran r2 trig v(xdut.xcore.ph2) val=$&v10 rise=1 td=1.05u targ v(xdut.xcore.ph2) val=$&v90 rise=1 td=1.05u
meas tran f2 trig v(xdut.xcore.ph2) val=$&v90 fall=1 td=0.05u targ v(xdut.xcore.ph2) val=$&v10 fall=1 td=0.05u
meas tran r2b trig v(xdut.xcore.ph2b) val=$&v10 rise=1 td=0.05u targ v(xdut.xcore.ph2b) val=$&v90 rise=1 td=0.05u
meas tran f2b trig v(xdut.xcore.ph2b) val=$&v90 fall=1 td=1.05u targ v(xdut.xcore.ph2b) val=$&v10 fall=1 td=1.05u

let t_sample_ns = d_sample * 1e9
let nov = vector(4)
let nov[0] = d_nov_fall * 1e9
let nov[1] = d_nov_rise * 1e9
let nov[2] = d_novb_fall * 1e9
let nov[3] = d_novb_rise * 1e9
let nov_min_ns = vecmin(nov)
let nov_max_ns = vecmax(nov)
let skew_ps = max(abs(d_skew_rise), abs(d_skew_fall)) * 1e12
let edges = vector(8)
let edges[0] = r1
let edges[1] = f1
let edges[2] = r1b
let edges[3] = f1b
let edges[4] = r2
let edges[5] = f2
let edges[6] = r2b
let edges[7] = f2b
let edge_ps = vecmax(edges) * 1e12
echo "t_sample_ns = $&t_sample_ns"
echo "nov_min_ns = $&nov_min_ns"
echo "nov_max_ns = $&nov_max_ns"
echo "skew_ps = $&skew_ps"
echo "edge_ps = $&edge_ps"
.endc
.end
