dummy on 1 ns before the main device turns off, an overlap of minus 1 ns
* expect: -1e-9 1e-6
vmain main 0 pwl(0 1 20n 1 21n 0 42n 0 43n 1)
vdummy dummy 0 pwl(0 0 19n 0 20n 1 40n 1 41n 0)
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
