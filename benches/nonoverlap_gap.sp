quellis clock generator alone: gap between p1 and p2 into the clock drivers and the switch
.include blocks/clkdrv.spice
.include blocks/tgate.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* clk falls at 0.4 us and rises at 1.0 us, from a kit inverter
vclkin clkin 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1u)
xclk clk clkin vdd 0 sg13g2_inv_1

xdut clk en p1 p2 vdd 0 nonoverlap

* the sampler's load on p1 and p2: its clock drivers and the switch they drive, tracking
* 0.6 V, with the wire estimate of the whole circuit
xdrv p1 p2 ph1 ph1b ph2 ph2b vdd 0 clkdrv
vin vin 0 0.6
xgate vin vin ph1 ph1b ph2 ph2b vdd 0 tgate
cwire_p1 p1 0 10f
cwire_p2 p2 0 10f

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
save v(clk) v(p1) v(p2) v(vdd)
tran 5p 1.5u 0 0.2n
let high = v(vdd)[0]
let v50 = 0.5 * high

* p2 falls after clk rises at 1.0 us, p1 after clk falls at 1.4 us
meas tran d_rise trig v(p2) val=$&v50 fall=1 td=0.05u targ v(p1) val=$&v50 rise=1 td=0.05u
meas tran d_fall trig v(p1) val=$&v50 fall=1 td=1.05u targ v(p2) val=$&v50 rise=1 td=1.05u
meas tran d_clk trig v(clk) val=$&v50 fall=1 td=1.05u targ v(p1) val=$&v50 fall=1 td=1.05u

let gap_rise_ns = d_rise * 1e9
let gap_fall_ns = d_fall * 1e9
let gap_min_ns = min(gap_rise_ns, gap_fall_ns)
let clk_p1_ns = d_clk * 1e9
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "clk_p1_ns = $&clk_p1_ns"
.endc
.end
