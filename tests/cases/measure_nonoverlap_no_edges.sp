non-overlap of two gates that never switch
* expect: error
vmain main 0 1
vdummy dummy 0 0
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
