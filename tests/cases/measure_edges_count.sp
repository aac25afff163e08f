crossings of two whole pulses and a runt to 40 %, four
* expect: 4
vsignal x 0 pwl(0 0 10n 0 11n 1 30n 1 32n 0 40n 0 40.5n 0.4 41n 0 60n 0 61n 1 70n 1 71n 0)
rsignal x 0 1k
.control
tran 0.1n 100n
let signal = v(x)
let threshold = 0.5
source benches/measure/edges.ctl
echo "result = $&edge_count"
.endc
.end
