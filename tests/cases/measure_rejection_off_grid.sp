rejection over a linear sweep that lands on no decade point, so that nothing is echoed as a number
* expect: 0
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
.control
ac lin 1000 1.5k 150meg
let transfer = v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&printed"
.endc
.end
