rejection ripple at 1 MHz for half an LSB through a flat divider of 0.1, in mV peak
* expect: 3.90625 1e-6
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
.control
ac dec 20 1k 100meg
let transfer = v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&ripple_mv"
.endc
.end
