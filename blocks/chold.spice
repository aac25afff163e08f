* c_hold and its input-side twin c_in, 34 unit cells each of 12.8u square (about 248 fF
* a cell, 8.43 pF a side): the hold leakage at ff_hot over 600 ns gives 0.45 mV into the
* side's bcs value, and the units match over gradients in a common centroid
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
xch9 hold vss cap_cmim w=12.8u l=12.8u
xch10 hold vss cap_cmim w=12.8u l=12.8u
xch11 hold vss cap_cmim w=12.8u l=12.8u
xch12 hold vss cap_cmim w=12.8u l=12.8u
xch13 hold vss cap_cmim w=12.8u l=12.8u
xch14 hold vss cap_cmim w=12.8u l=12.8u
xch15 hold vss cap_cmim w=12.8u l=12.8u
xch16 hold vss cap_cmim w=12.8u l=12.8u
xch17 hold vss cap_cmim w=12.8u l=12.8u
xch18 hold vss cap_cmim w=12.8u l=12.8u
xch19 hold vss cap_cmim w=12.8u l=12.8u
xch20 hold vss cap_cmim w=12.8u l=12.8u
xch21 hold vss cap_cmim w=12.8u l=12.8u
xch22 hold vss cap_cmim w=12.8u l=12.8u
xch23 hold vss cap_cmim w=12.8u l=12.8u
xch24 hold vss cap_cmim w=12.8u l=12.8u
xch25 hold vss cap_cmim w=12.8u l=12.8u
xch26 hold vss cap_cmim w=12.8u l=12.8u
xch27 hold vss cap_cmim w=12.8u l=12.8u
xch28 hold vss cap_cmim w=12.8u l=12.8u
xch29 hold vss cap_cmim w=12.8u l=12.8u
xch30 hold vss cap_cmim w=12.8u l=12.8u
xch31 hold vss cap_cmim w=12.8u l=12.8u
xch32 hold vss cap_cmim w=12.8u l=12.8u
xch33 hold vss cap_cmim w=12.8u l=12.8u
xch34 hold vss cap_cmim w=12.8u l=12.8u

* input side
xci1 vin vss cap_cmim w=12.8u l=12.8u
xci2 vin vss cap_cmim w=12.8u l=12.8u
xci3 vin vss cap_cmim w=12.8u l=12.8u
xci4 vin vss cap_cmim w=12.8u l=12.8u
xci5 vin vss cap_cmim w=12.8u l=12.8u
xci6 vin vss cap_cmim w=12.8u l=12.8u
xci7 vin vss cap_cmim w=12.8u l=12.8u
xci8 vin vss cap_cmim w=12.8u l=12.8u
xci9 vin vss cap_cmim w=12.8u l=12.8u
xci10 vin vss cap_cmim w=12.8u l=12.8u
xci11 vin vss cap_cmim w=12.8u l=12.8u
xci12 vin vss cap_cmim w=12.8u l=12.8u
xci13 vin vss cap_cmim w=12.8u l=12.8u
xci14 vin vss cap_cmim w=12.8u l=12.8u
xci15 vin vss cap_cmim w=12.8u l=12.8u
xci16 vin vss cap_cmim w=12.8u l=12.8u
xci17 vin vss cap_cmim w=12.8u l=12.8u
xci18 vin vss cap_cmim w=12.8u l=12.8u
xci19 vin vss cap_cmim w=12.8u l=12.8u
xci20 vin vss cap_cmim w=12.8u l=12.8u
xci21 vin vss cap_cmim w=12.8u l=12.8u
xci22 vin vss cap_cmim w=12.8u l=12.8u
xci23 vin vss cap_cmim w=12.8u l=12.8u
xci24 vin vss cap_cmim w=12.8u l=12.8u
xci25 vin vss cap_cmim w=12.8u l=12.8u
xci26 vin vss cap_cmim w=12.8u l=12.8u
xci27 vin vss cap_cmim w=12.8u l=12.8u
xci28 vin vss cap_cmim w=12.8u l=12.8u
xci29 vin vss cap_cmim w=12.8u l=12.8u
xci30 vin vss cap_cmim w=12.8u l=12.8u
xci31 vin vss cap_cmim w=12.8u l=12.8u
xci32 vin vss cap_cmim w=12.8u l=12.8u
xci33 vin vss cap_cmim w=12.8u l=12.8u
xci34 vin vss cap_cmim w=12.8u l=12.8u
.ends
