rejection with valid at 0, so that every figure is echoed as failed
* expect: 0
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
.control
ac dec 20 1k 100meg
let transfer = v(b) / v(a)
let valid = 0
set figure = case
source benches/measure/rejection.ctl
echo "result = $&printed"
.endc
.end
