.subckt clkdrv p1 p2 ph1 ph1b ph2 ph2b vdd vss

* ph1, two stages
xa1n t1 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u       ; sets ph1's rise against ph1b's fall
xa1p t1 p1 vdd vdd sg13_lv_pmos w=1.25u l=0.13u      ; sets ph1's fall against ph1b's rise
xb1n ph1 t1 vss vss sg13_lv_nmos w=4.0u l=0.13u      ; two 10u main nmos fingers and wire
xb1p ph1 t1 vdd vdd sg13_lv_pmos w=9.7u l=0.13u

* ph1b, three stages
xc1n u1 p1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xc1p u1 p1 vdd vdd sg13_lv_pmos w=3.8u l=0.13u
xd1n v1 u1 vss vss sg13_lv_nmos w=3.6u l=0.13u       ; taper of about 2.5
xd1p v1 u1 vdd vdd sg13_lv_pmos w=9u l=0.13u
xe1n ph1b v1 vss vss sg13_lv_nmos w=7.5u l=0.13u     ; twenty-four 4.5u main pmos fingers, the heaviest gate load
xe1p ph1b v1 vdd vdd sg13_lv_pmos w=20u l=0.13u

* ph2, two stages
xa2n t2 p2 vss vss sg13_lv_nmos w=0.36u l=0.13u
xa2p t2 p2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xb2n ph2 t2 vss vss sg13_lv_nmos w=2.1u l=0.13u      ; one 10u dummy finger and wire
xb2p ph2 t2 vdd vdd sg13_lv_pmos w=5.1u l=0.13u

* ph2b, three stages
xc2n u2 p2 vss vss sg13_lv_nmos w=0.72u l=0.13u
xc2p u2 p2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xd2n v2 u2 vss vss sg13_lv_nmos w=1.7u l=0.13u
xd2p v2 u2 vdd vdd sg13_lv_pmos w=4.2u l=0.13u
xe2n ph2b v2 vss vss sg13_lv_nmos w=3.3u l=0.13u     ; twelve 4.5u dummy fingers and wire
xe2p ph2b v2 vdd vdd sg13_lv_pmos w=8.2u l=0.13u
.ends clkdrv
