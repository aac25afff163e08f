non-overlap with a dummy of five points against the run's time points
* expect: error
vmain main 0 pwl(0 1 10n 1 11n 0 41.5n 0 42.5n 1)
rmain main 0 1k
.control
tran 0.1n 100n
let main = v(main)
let dummy = vector(5)
let threshold = 0.5
source benches/measure/nonoverlap.ctl
echo "result = $&nov"
.endc
.end
