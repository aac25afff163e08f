settling of a falling exponential onto 2, tau 1 us from 1 us, into 5 %
* expect: 3.3026e-6 0.01
bsignal x 0 v = time > 1u ? 2 + exp(-(time - 1u) / 1u) : 3
r1 x 0 1k
.control
tran 10n 20u 0 10n
let signal = v(x)
let band = 0.05
source benches/measure/settled.ctl
echo "result = $&settled"
.endc
.end
