rejection worst of a rising transfer of 0.5 with its zero at 1 MHz, read at 100 MHz and not above the band
* expect: -6.02103 1e-5
v1 a 0 dc 0 ac 1
c1 a b 159.15494p
r1 b 0 1k
.control
ac dec 20 1k 1g
let transfer = 0.5 * v(b) / v(a)
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&worst_db"
.endc
.end
