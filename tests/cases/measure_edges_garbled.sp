crossings of a signal of three points against the run's time points
* expect: error
vsignal x 0 pwl(0 0 10n 0 11n 1 30n 1 32n 0)
rsignal x 0 1k
.control
tran 0.1n 100n
let signal = vector(3)
let threshold = 0.5
source benches/measure/edges.ctl
echo "result = $&edge_count"
.endc
.end
