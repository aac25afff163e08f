rejection of a divider of 0.1 with its pole at 1 MHz, read at 1 MHz
* expect: -23.0103 1e-5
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
let result = levels[3]
echo "result = $&result"
.endc
.end
