wake of a settled output with a 1 mV excursion from 3.0 to 3.2 us, started at 1 us
* expect: 2.2e-6 0.01
bsignal x 0 v = (time > 3u && time < 3.2u) ? 0.601 : 0.6
r1 x 0 1k
.control
tran 1n 5u 0 1n
let signal = v(x)
let final = 0.6
let level = 0.6
let start = 1u
let stop = 4.95u
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
echo "result = $&wake"
.endc
.end
