gaps read over two clock periods with one pulse that crosses, five
* expect: 5
vmain main 0 pwl(0 1 10n 1 11n 0 40n 0 41n 1 60n 1 61n 0 64n 0 64.5n 0.7 65n 0 90n 0 91n 1)
vdummy dummy 0 pwl(0 0 13n 0 14n 1 37n 1 38n 0 63n 0 64n 1 88n 1 89n 0)
rmain main 0 1k
rdummy dummy 0 1k
.control
tran 0.1n 100n
let main = v(main)
let dummy = v(dummy)
let threshold = 0.5
source benches/measure/nonoverlap.ctl
echo "result = $&nov_count"
.endc
.end
