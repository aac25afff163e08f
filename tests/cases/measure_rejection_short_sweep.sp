rejection over a sweep that stops at 10 MHz: five decades and the ripple, no 100 MHz point and no worst
* expect: 6
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
.control
ac dec 20 1k 10meg
let transfer = v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&printed"
.endc
.end
