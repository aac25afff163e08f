index of the worst of three, 0.3 and -0.5, then -0.9 last
* expect: 2
v1 a 0 1
r1 a 0 1k
.control
op
let values = vector(3)
let values[0] = 0.3
let values[1] = -0.5
let values[2] = -0.9
source benches/measure/worst.ctl
echo "result = $&worst_index"
.endc
.end
