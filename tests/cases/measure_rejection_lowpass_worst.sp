rejection worst of a falling transfer swept from 10 Hz, read at 1 kHz and not below the band
* expect: -20.9691 1e-5
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
c1 b 0 88.41941n
.control
ac dec 20 10 100meg
let transfer = v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&worst_db"
.endc
.end
