worst with no values given
* expect: error
v1 a 0 1
r1 a 0 1k
.control
op
source benches/measure/worst.ctl
echo "result = $&worst"
.endc
.end
