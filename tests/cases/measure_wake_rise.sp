wake of an exponential rise to 0.6 V, tau 100 ns from 1 us, into 0.5 mV
* expect: 7.0898e-7 0.01
bsignal x 0 v = time > 1u ? 0.6 * (1 - exp(-(time - 1u) / 100n)) : 0
r1 x 0 1k
.control
tran 1n 5u 0 1n
let signal = v(x)
let final = 0.6 * (1 - exp(-3.95u / 100n))
let level = 0.6
let start = 1u
let stop = 4.95u
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
echo "result = $&wake"
.endc
.end
