wake with no signal given
* expect: error
v1 x 0 0.6
r1 x 0 1k
.control
tran 1n 5u 0 1n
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
