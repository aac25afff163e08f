settling of a rising exponential, tau 1 us from 1 us, into 5 %
* expect: 3.9957e-6 0.01
bsignal x 0 v = time > 1u ? 1 - exp(-(time - 1u) / 1u) : 0
r1 x 0 1k
.control
tran 10n 20u 0 10n
let signal = v(x)
let band = 0.05
source benches/measure/settled.ctl
echo "result = $&settled"
.endc
.end
