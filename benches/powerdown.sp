quellis power-down: leakage with en low, wake with en rising in track, and en rising in hold
.include blocks/quellis_th.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* controller side, on a supply of its own so that its cells' leakage is not counted
vdrive drive 0 {vdd}

* en high to 1 us, low to 6 us, high in hold to 8 us, low again, high in track at 12 us
ven_in en_in 0 pwl(0 0 1u 0 1.0005u {vdd} 6u {vdd} 6.0005u 0 8u 0 8.0005u {vdd} 12u {vdd} 12.0005u 0)
xen en en_in drive 0 sg13g2_inv_1

* clk high to 3.5 us, low to 9 us, then high. The operating point starts in track, because
* with the hold node floating it does not converge at ss_cold
vclkin clkin 0 pwl(0 0 3.5u 0 3.5005u {vdd} 9u {vdd} 9.0005u 0)
xclk clk clkin drive 0 sg13g2_inv_1

vsrc src 0 {vlevel}
rsrc src vin 1k

xdut vin clk en vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
save v(vout) v(en) v(src) v(drive) v(xdut.hold) i(vdd) i(vdda)
tran 1n 16u 0 5n

* supply current in power-down, clk held high and then low
let supply = -(i(vdd) + i(vdda)) * 1e6
let supply_vdd = -i(vdd) * 1e6
let supply_vdda = -i(vdda) * 1e6
meas tran pd_track_ua avg supply from=2u to=3.5u
meas tran pd_hold_ua avg supply from=4.5u to=6u
meas tran pd_vdd_track_ua avg supply_vdd from=2u to=3.5u
meas tran pd_vdda_track_ua avg supply_vdda from=2u to=3.5u
meas tran pd_vdd_hold_ua avg supply_vdd from=4.5u to=6u
meas tran pd_vdda_hold_ua avg supply_vdda from=4.5u to=6u
let pd_ua = max(pd_hold_ua, pd_track_ua)
meas tran vout_pd find v(vout) at=5.95u
let vout_pd_mv = vout_pd * 1e3
echo "pd_hold_ua = $&pd_hold_ua"
echo "pd_track_ua = $&pd_track_ua"
echo "pd_vdd_hold_ua = $&pd_vdd_hold_ua"
echo "pd_vdda_hold_ua = $&pd_vdda_hold_ua"
echo "pd_vdd_track_ua = $&pd_vdd_track_ua"
echo "pd_vdda_track_ua = $&pd_vdda_track_ua"
echo "vout_pd_mv = $&vout_pd_mv"
echo "pd_ua = $&pd_ua"

* wake in track: from en crossing half of vdd to the last moment vout is 0.5 mV from its final value
let half = 0.5 * v(drive)[0]
meas tran t_en when v(en)=$&half rise=1 td=11u
meas tran final find v(vout) at=15.95u
meas tran level find v(src) at=15.95u
let final_mv = (final - level) * 1e3

* an output that never comes within 10 mV of its level has not woken, and takes the whole window
let signal = v(vout)
let start = t_en
let stop = 15.95u
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
let wake_us = wake * 1e6
echo "vout_final_err_mv = $&final_mv"
echo "wake_us = $&wake_us"

* en rising in hold: the held value's move over 1 us, less its move over the microsecond before
meas tran t_en_hold when v(en)=$&half rise=1 td=5u
let t_before = t_en_hold - 1u
let t_after = t_en_hold + 1u
meas tran held_before find v(xdut.hold) at=$&t_before
meas tran held_at find v(xdut.hold) at=$&t_en_hold
meas tran held_after find v(xdut.hold) at=$&t_after
let en_hold_shift_mv = ((held_after - held_at) - (held_at - held_before)) * 1e3
echo "en_hold_shift_mv = $&en_hold_shift_mv"
.endc
.end
