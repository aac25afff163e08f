wake of an exponential fall from 1.0 to 0.2 V, tau 50 ns from 2 us, into 0.5 mV
* expect: 3.6944e-7 0.01
bsignal x 0 v = time > 2u ? 0.2 + 0.8 * exp(-(time - 2u) / 50n) : 1.0
r1 x 0 1k
.control
tran 1n 5u 0 1n
let signal = v(x)
let final = 0.2
let level = 0.2
let start = 2u
let stop = 4.95u
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
echo "result = $&wake"
.endc
.end
