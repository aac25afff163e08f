rejection figures echoed as numbers over a whole sweep: six decades, worst and ripple
* expect: 8
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
c1 b 0 176.83883p
.control
ac dec 20 1k 100meg
let transfer = v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&printed"
.endc
.end
