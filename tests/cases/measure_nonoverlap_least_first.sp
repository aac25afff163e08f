least non-overlap of a 1.2 ns gap at the falling phase and 2 ns at the rising one
* expect: 1.2e-9 1e-6
vmain main 0 pwl(0 1 10n 1 11n 0 42n 0 43n 1)
vdummy dummy 0 pwl(0 0 11.2n 0 12.2n 1 40n 1 41n 0)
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
