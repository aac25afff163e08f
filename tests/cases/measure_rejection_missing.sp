rejection with no transfer given
* expect: error
v1 a 0 dc 0 ac 1
r1 a b 9k
r2 b 0 1k
.control
ac dec 20 1k 100meg
let valid = 1
set figure = case
source benches/measure/rejection.ctl
echo "result = $&printed"
.endc
.end
