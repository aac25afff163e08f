worst of two unequal values, -0.2 then 0.7
* expect: 0.7
v1 a 0 1
r1 a 0 1k
.control
op
let values = vector(2)
let values[0] = -0.2
let values[1] = 0.7
source benches/measure/worst.ctl
echo "result = $&worst"
.endc
.end
