quellis power-down: leakage with en low and the clock held or running, wake in track, and en against the clock
.include benches/quellis_th_wired.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* controller side, on a supply of its own so that its cells' leakage is not counted
vdrive drive 0 {vdd}

* clk and en, written by the control section from its plan, from en and clk high
vclkin clkin 0 pwl(0 0 1u 0)
xclk clk clkin drive 0 sg13g2_inv_1
ven_in en_in 0 pwl(0 0 1u 0)
xen en en_in drive 0 sg13g2_inv_1

vsrc src 0 {vlevel}
rsrc src vin 1k

xdut vin clk en vout vdd vdda 0 quellis_th
xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
source benches/ramp_op.ctl
let high = @vdrive[dc]
let half = 0.5 * high
let edge = 0.5n

* clock plan, a code for each 1 us period: 0 running (clk high for the first 400 ns),
* 1 held high, 2 held low. en falls at 1.2 us (track), rises at 10.05 us with clk held
* high, falls at 16.7 us (hold), and then rises and falls once in each of six edge blocks
* and four short blocks
let periods = 76
let plan = vector(periods) * 0
compose held_high values 1 2 3 9 10 11 12 13 23 24
compose held_low values 7 8 17 18 19
let k = 0
while k < length(held_high)
  let period = held_high[k]
  let plan[period] = 1
  let k = k + 1
end
let k = 0
while k < length(held_low)
  let period = held_low[k]
  let plan[period] = 2
  let k = k + 1
end

* edge blocks of seven periods, en rising in the third and falling in the seventh. It
* rises in track, in hold, 3 ns before and after clk rises and 3 ns before and after clk
* falls, and falls at the same points in another order
let blocks = 6
let block_start = 25u
let block_length = 7u
compose rise_offsets values 0.2u 0.7u 0.997u 3n 0.397u 0.403u
compose fall_offsets values 0.997u 3n 0.397u 0.403u 0.2u 0.7u
let rise_times = vector(blocks)
let fall_times = vector(blocks)
let b = 0
while b < blocks
  let rise_times[b] = block_start + b * block_length + 2u + rise_offsets[b]
  let fall_times[b] = block_start + b * block_length + 6u + fall_offsets[b]
  let b = b + 1
end

* short blocks of two periods from 67 us, for the non-overlap alone: en rising a little
* before clk rises and falling as long after clk falls, about the 3 ns of the edge blocks
let shorts = 4
compose short_offsets values 2n 2.5n 3.5n 4n

* clkin, the inverse of clk
let clk_pwl = vector(8 * periods + 2)
let clk_pwl[1] = high * (plan[0] eq 2)
let points = 2
let last = clk_pwl[1]
let k = 0
while k < periods
  let track_level = high * (plan[k] eq 2)
  let hold_level = high * (plan[k] ne 1)
  let slot = 0
  while slot < 2
    let slot_start = k * 1u + slot * 0.4u
    let level = track_level
    if slot = 1
      let level = hold_level
    end
    if level ne last
      let clk_pwl[points] = slot_start
      let clk_pwl[points + 1] = last
      let clk_pwl[points + 2] = slot_start + edge
      let clk_pwl[points + 3] = level
      let points = points + 4
      let last = level
    end
    let slot = slot + 1
  end
  let k = k + 1
end
let clk_points = clk_pwl[0,points-1]
alter @vclkin[pwl] = clk_points

* en_in, the inverse of en
let en_changes = vector(3 + 2 * blocks + 2 * shorts)
let en_changes[0] = 1.2u
let en_changes[1] = 10.05u
let en_changes[2] = 16.7u
let b = 0
while b < blocks
  let en_changes[3 + 2 * b] = rise_times[b]
  let en_changes[4 + 2 * b] = fall_times[b]
  let b = b + 1
end
let b = 0
while b < shorts
  let clk_rise = 68u + 2u * b
  let en_changes[3 + 2 * blocks + 2 * b] = clk_rise - short_offsets[b]
  let en_changes[4 + 2 * blocks + 2 * b] = clk_rise + 0.4u + short_offsets[b]
  let b = b + 1
end
let en_pwl = vector(2 + 4 * length(en_changes)) * 0
let last = 0
let k = 0
while k < length(en_changes)
  let en_pwl[2 + 4 * k] = en_changes[k]
  let en_pwl[3 + 4 * k] = last
  let en_pwl[4 + 4 * k] = en_changes[k] + edge
  let last = high - last
  let en_pwl[5 + 4 * k] = last
  let k = k + 1
end
alter @ven_in[pwl] = en_pwl

save v(vout) v(en) v(clk) v(src) v(xdut.hold) i(vdd) i(vdda)
save v(xdut.xcore.ph1) v(xdut.xcore.ph1b) v(xdut.xcore.ph2) v(xdut.xcore.ph2b)

* a 2 ns largest step keeps a run near two minutes. At tt the least non-overlap moved by
* less than 1 ps against a 0.2 ns step, which took ten minutes
tran 1n 76u 0 2n

* power-down current, 2 us or more after en falls
let supply = -(i(vdd) + i(vdda)) * 1e6
let supply_vdd = -i(vdd) * 1e6
let supply_vdda = -i(vdda) * 1e6
compose pd_from values 3.2u 4.2u 8.0u 19.0u 20.2u 24.0u
compose pd_to values 4.0u 6.2u 9.0u 20.0u 22.2u 25.0u
let values = vector(6)
let vdd_parts = vector(6)
let vdda_parts = vector(6)
let k = 0
while k < 6
  let from = pd_from[k]
  let to = pd_to[k]
  let total = -1
  let part_vdd = -1
  let part_vdda = -1
  meas tran total avg supply from=$&from to=$&to
  meas tran part_vdd avg supply_vdd from=$&from to=$&to
  meas tran part_vdda avg supply_vdda from=$&from to=$&to
  if total = -1 | part_vdd = -1 | part_vdda = -1
    echo "Error: power-down current $&k was not read"
  end
  let values[k] = total
  let vdd_parts[k] = part_vdd
  let vdda_parts[k] = part_vdda
  let k = k + 1
end
let pd_track_high_ua = values[0]
let pd_track_run_ua = values[1]
let pd_track_low_ua = values[2]
let pd_hold_low_ua = values[3]
let pd_hold_run_ua = values[4]
let pd_hold_high_ua = values[5]
echo "pd_track_high_ua = $&pd_track_high_ua"
echo "pd_track_run_ua = $&pd_track_run_ua"
echo "pd_track_low_ua = $&pd_track_low_ua"
echo "pd_hold_low_ua = $&pd_hold_low_ua"
echo "pd_hold_run_ua = $&pd_hold_run_ua"
echo "pd_hold_high_ua = $&pd_hold_high_ua"
source benches/measure/worst.ctl
let pd_ua = worst
let pd_vdd_ua = vdd_parts[worst_index]
let pd_vdda_ua = vdda_parts[worst_index]
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_vdda_ua = $&pd_vdda_ua"
echo "pd_ua = $&pd_ua"
let vout_pd = 1e3
meas tran vout_pd find v(vout) at=8.95u
let vout_pd_mv = vout_pd * 1e3
echo "vout_pd_mv = $&vout_pd_mv"

* wake in track, clk held high: en at half of vdd to the last moment vout is 0.5 mV from
* its final value. An output that never comes within 10 mV of its level takes the window
let t_en = -1
meas tran t_en when v(en)=$&half rise=1 td=9.5u
let stop = 13.9u
let final = 1e3
let level = -1e3
meas tran final find v(vout) at=$&stop
meas tran level find v(src) at=$&stop
if t_en < 10u | t_en > 10.1u | final > 100 | level < -100
  echo "Error: the wake in track was not found"
end
let final_mv = (final - level) * 1e3
let signal = v(vout)
let start = t_en
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
let wake_us = wake * 1e6
echo "vout_final_err_mv = $&final_mv"
echo "wake_us = $&wake_us"

* settled samples, 2 ns before the holds that end at 1 us and at 16 us
let t_settled = -1
let t_later = -1
meas tran t_settled when v(clk)=$&half rise=1 td=0.5u
meas tran t_later when v(clk)=$&half rise=1 td=15.5u
let t_settled_read = t_settled - 2n
let t_later_read = t_later - 2n
let settled = 1e3
let later = -1e3
meas tran settled find v(vout) at=$&t_settled_read
meas tran later find v(vout) at=$&t_later_read
if t_settled < 0 | t_later < 0 | settled > 100 | later < -100
  echo "Error: a settled sample was not found"
end
let settled_drift_mv = (later - settled) * 1e3
echo "settled_drift_mv = $&settled_drift_mv"

* first valid sample after each en rise: the hold after the first track that begins once
* the wake time has passed, as the model takes it
let values = vector(blocks)
let b = 0
while b < blocks
  let t_rise = -1
  let t_track = -1
  let t_end = -1
  let from = rise_times[b] - 10n
  meas tran t_rise when v(en)=$&half rise=1 td=$&from
  let from = t_rise + wake
  meas tran t_track when v(clk)=$&half rise=1 td=$&from
  let from = t_track + 10n
  meas tran t_end when v(clk)=$&half rise=1 td=$&from
  if t_rise < 0 | abs(t_rise - rise_times[b]) > 2n | t_track < 0 | t_end < 0
    echo "Error: the first valid sample after en rise $&b was not found"
  end

  * a wake too slow for the block is read at its last hold, so that the run still gives
  * its power-down current and a fault there is caught rather than voided
  let t_last = block_start + b * block_length + 6u
  if t_end > t_last
    echo "first valid sample after en rise $&b falls after en falls, read at $&t_last instead"
    let t_end = t_last
  end
  let t_read = t_end - 2n
  let sample = 1e3
  meas tran sample find v(vout) at=$&t_read
  if sample > 100
    echo "Error: the first valid sample after en rise $&b was not read"
  end
  let values[b] = (sample - settled) * 1e3
  if b = 1
    let t_hold_rise = t_rise
    let t_hold_track = t_track
  end
  let b = b + 1
end
let first_track_mv = values[0]
let first_hold_mv = values[1]
let first_before_rise_mv = values[2]
let first_after_rise_mv = values[3]
let first_before_fall_mv = values[4]
let first_after_fall_mv = values[5]
echo "first_track_mv = $&first_track_mv"
echo "first_hold_mv = $&first_hold_mv"
echo "first_before_rise_mv = $&first_before_rise_mv"
echo "first_after_rise_mv = $&first_after_rise_mv"
echo "first_before_fall_mv = $&first_before_fall_mv"
echo "first_after_fall_mv = $&first_after_fall_mv"
source benches/measure/worst.ctl
let first_valid_mv = worst
echo "first_valid_mv = $&first_valid_mv"

* en rising in hold starts a hold at once. Its held value's move from 10 ns after en
* rises to the hold's end is set against as long a stretch of the settled hold
let t_hold_end = -1
let from = t_hold_rise + 10n
meas tran t_hold_end when v(clk)=$&half rise=1 td=$&from
let t_after = t_hold_rise + 10n
let t_before_end = t_hold_end - 2n
let stretch = t_before_end - t_after
let t_settled_start = t_settled_read - stretch
let held_after = 1e3
let held_end = -1e3
let settled_start = 1e3
let settled_end = -1e3
meas tran held_after find v(xdut.hold) at=$&t_after
meas tran held_end find v(xdut.hold) at=$&t_before_end
meas tran settled_start find v(xdut.hold) at=$&t_settled_start
meas tran settled_end find v(xdut.hold) at=$&t_settled_read
if t_hold_end < 0 | t_hold_end > t_hold_track + 1n | stretch < 100n | held_after > 100 | held_end < -100 | settled_start > 100 | settled_end < -100
  echo "Error: the hold that en rising starts was not found"
end
let en_hold_shift_mv = ((held_end - held_after) - (settled_end - settled_start)) * 1e3
echo "en_hold_shift_mv = $&en_hold_shift_mv"

* least non-overlap over the run, at 50 % of vdd
* A phase that an en edge cuts short counts only where it crosses 50 %. A gate that never
* crosses makes no edge, and a pulse that crosses makes two, each paired with the other
* gate's edges like any other
let main = v(xdut.xcore.ph1)
let dummy = v(xdut.xcore.ph2)
let threshold = half
source benches/measure/nonoverlap.ctl
let nov_n = nov
let nov_n_time = nov_time
let nov_n_count = nov_count
let main = -v(xdut.xcore.ph1b)
let dummy = -v(xdut.xcore.ph2b)
let threshold = -half
source benches/measure/nonoverlap.ctl
let nov_p = nov
let nov_p_time = nov_time
let nov_p_count = nov_count

* missing gate edges
* Every edge of the gated clock (clk high or en low) that lies more than 20 ns from its
* neighbours must give a gap in both pairs. The plan makes exactly 58 such edges
let clk_high = v(clk) gt half
let en_high = v(en) gt half
let signal = 1 - (1 - clk_high) * en_high
let threshold = 0.5
source benches/measure/edges.ctl
let full_edges = 0
let k = 0
while k < edge_count
  let apart = 1
  if k > 0
    if edge_times[k] - edge_times[k - 1] < 20n
      let apart = 0
    end
  end
  if k < edge_count - 1
    if edge_times[k + 1] - edge_times[k] < 20n
      let apart = 0
    end
  end
  let full_edges = full_edges + apart
  let k = k + 1
end
if nov_n_count < full_edges | nov_p_count < full_edges | full_edges <> 58
  echo "Error: $&full_edges gated clock edges against $&nov_n_count and $&nov_p_count gaps"
end
let nov_en_min_ns = nov_n * 1e9
let nov_en_min_us = nov_n_time * 1e6
if nov_p < nov_n
  let nov_en_min_ns = nov_p * 1e9
  let nov_en_min_us = nov_p_time * 1e6
end
echo "gated_edges = $&edge_count"
echo "nov_n_gaps = $&nov_n_count"
echo "nov_p_gaps = $&nov_p_count"
echo "nov_en_min_ns = $&nov_en_min_ns"
echo "nov_en_min_at_us = $&nov_en_min_us"
.endc
.end
