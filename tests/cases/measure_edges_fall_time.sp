time of the second crossing, a fall from 1 to 0 V between 30 and 32 ns, through 0.25 V
* expect: 31.5e-9 1e-6
vsignal x 0 pwl(0 0 10n 0 11n 1 30n 1 32n 0)
rsignal x 0 1k
.control
tran 0.1n 100n
let signal = v(x)
let threshold = 0.25
source benches/measure/edges.ctl
let result = edge_times[1] * edge_signs[0] * (-edge_signs[1])
echo "result = $&result"
.endc
.end
