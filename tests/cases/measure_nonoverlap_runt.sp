a dummy pulse to 40 % while the main device is on is no edge, leaving gaps of 2 and 1.7 ns
* expect: 1.7e-9 1e-6
vmain main 0 pwl(0 1 30n 1 31n 0 61.7n 0 62.7n 1)
vdummy dummy 0 pwl(0 0 10n 0 10.5n 0.4 11n 0 32n 0 33n 1 60n 1 61n 0)
rmain main 0 1k
rdummy dummy 0 1k
.control
tran 0.1n 100n
let main = v(main)
let dummy = v(dummy)
let threshold = 0.5
source benches/measure/nonoverlap.ctl
echo "result = $&nov"
.endc
.end
