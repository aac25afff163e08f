settling with no signal given
* expect: error
v1 x 0 1
r1 x 0 1k
.control
tran 10n 2u
let band = 0.05
source benches/measure/settled.ctl
echo "result = $&settled"
.endc
.end
