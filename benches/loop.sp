quellis buffer loop gain with the 1 pF next stage, by series voltage injection at inn
.include blocks/bias.spice

vdda vdda 0 {vdda}
* the switch supply is not used by the buffer; it is here so the corner's vdd reaches the deck
vdd vdd 0 {vdd}

xbias vbp vdda 0 vdda 0 bias
cwire vbp 0 20f

* input level through the 1 kOhm source
vin src 0 dc 0.6
rsrc src inp 1k

* injection between out and inn: v(inn) = v(out) + vinj
xdut inp inn out vbp 0 vdda 0 buffer
vinj inn out dc 0 ac 1
xload out 0 cap_cmim w=25.8u l=25.8u

.control
source benches/ramp_op.ctl
let least = 1000
compose levels values 0.2 0.6 1.0
let k = 0
foreach tag 0v2 0v6 1v0
  let level = levels[k]
  alter vin dc = $&level
  ac dec 40 1 10g

  * loop gain t = -v(out)/v(inn)
  let loop_gain = -v(out)/v(inn)
  let gain_db = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let crossing = -1
  let phase_there = -1000
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_there find phase at=crossing
  let a0 = gain_db[0]
  let margin = 180 + phase_there
  if margin > 180
    let margin = margin - 360
  end
  if margin < least
    let least = margin
  end
  let gbw = crossing/1e6
  echo "a0_db_$tag = $&a0"
  echo "gbw_mhz_$tag = $&gbw"
  echo "pm_deg_$tag = $&margin"
  wrdata loop_gain_$tag gain_db phase
  let k = k + 1
end
echo "pm_deg = $&least"
.endc
.end
