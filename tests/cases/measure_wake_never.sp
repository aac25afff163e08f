wake of an output that stays at 0 V against a level of 0.2 V, which takes the whole window
* expect: 3.95e-6 1e-6
v1 x 0 0
r1 x 0 1k
.control
tran 1n 5u 0 1n
let signal = v(x)
let final = 0
let level = 0.2
let start = 1u
let stop = 4.95u
let band = 0.5m
let woke_band = 10m
source benches/measure/wake.ctl
echo "result = $&wake"
.endc
.end
