* c_hold and its input-side twin c_in, eight unit cells each of 12.8u square
* (about 248 fF a cell, 1.98 pF a side), so they match over gradients once interleaved
.subckt chold vin hold vss

* hold side
xch1 hold vss cap_cmim w=12.8u l=12.8u
xch2 hold vss cap_cmim w=12.8u l=12.8u
xch3 hold vss cap_cmim w=12.8u l=12.8u
xch4 hold vss cap_cmim w=12.8u l=12.8u
xch5 hold vss cap_cmim w=12.8u l=12.8u
xch6 hold vss cap_cmim w=12.8u l=12.8u
xch7 hold vss cap_cmim w=12.8u l=12.8u
xch8 hold vss cap_cmim w=12.8u l=12.8u

* input side
xci1 vin vss cap_cmim w=12.8u l=12.8u
xci2 vin vss cap_cmim w=12.8u l=12.8u
xci3 vin vss cap_cmim w=12.8u l=12.8u
xci4 vin vss cap_cmim w=12.8u l=12.8u
xci5 vin vss cap_cmim w=12.8u l=12.8u
xci6 vin vss cap_cmim w=12.8u l=12.8u
xci7 vin vss cap_cmim w=12.8u l=12.8u
xci8 vin vss cap_cmim w=12.8u l=12.8u
.ends
