* extracted sampler core in Magic's card order, with every switch dummy
.subckt sampler vin hold p1 p2 vdd vss
X0 vin ph1 hold vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.25u
X1 hold ph1 vin vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.25u
X2 hold ph2 hold vss sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.25u
X3 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X4 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X5 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X6 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X7 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X8 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X9 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X10 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X11 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X12 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X13 vin ph1b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X14 hold ph1b vin vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.25u
X15 hold ph2b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X16 hold ph2b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X17 hold ph2b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X18 hold ph2b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X19 hold ph2b hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X20 hold ph2b
+ hold vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.25u
X21 ph1 xdrv_t1 vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X22 hold vss cap_cmim l=12.8u w=12.8u
X23 vin vss cap_cmim l=12.8u w=12.8u
Cw0 hold vin 7.5e-15
Cw1 hold vss 38.6e-15
.ends
