gates that are on while low, given negated, with gaps of 1.8 and 1.4 ns
* expect: 1.4e-9 1e-6
vmain main 0 pwl(0 0 10n 0 11n 1 41.4n 1 42.4n 0)
vdummy dummy 0 pwl(0 1 12.3n 1 13.3n 0 40n 0 41n 1)
rmain main 0 1k
rdummy dummy 0 1k
.control
tran 0.1n 100n
let main = -v(main)
let dummy = -v(dummy)
let threshold = -0.5
source benches/measure/nonoverlap.ctl
echo "result = $&nov"
.endc
.end
