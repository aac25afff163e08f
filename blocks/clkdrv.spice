* true phases through two inverters, complements through three. the three-stage path
* is sized up and the two-stage path's first inverter kept small, so each pair crosses
* together. widths are set for gate loads of about 100 fF (ph1b), 20 fF (ph2) and
* 50 fF (ph2b) with 10 fF of wire each; ph1's last stage is trimmed to the switch
.subckt clkdrv p1 p2 ph1 ph1b ph2 ph2b vdd vss
* ph1 (true, 2 stages); last stage set for 8 ps of skew against ph1b on the 5u main nmos
xa1n t1 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xa1p t1 p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xb1n ph1 t1 vss vss sg13_lv_nmos w=4.0u l=0.13u
xb1p ph1 t1 vdd vdd sg13_lv_pmos w=9.7u l=0.13u
* ph1b (complement, 3 stages; sized for 100 fF + 10 fF)
xc1n u1 p1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc1p u1 p1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
xd1n v1 u1 vss vss sg13_lv_nmos w=2.8u l=0.13u
xd1p v1 u1 vdd vdd sg13_lv_pmos w=7.0u l=0.13u
xe1n ph1b v1 vss vss sg13_lv_nmos w=6.0u l=0.13u
xe1p ph1b v1 vdd vdd sg13_lv_pmos w=15u l=0.13u
* ph2 (true, 2 stages; sized for 20 fF + 10 fF)
xa2n t2 p2 vss vss sg13_lv_nmos w=0.36u l=0.13u
xa2p t2 p2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xb2n ph2 t2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xb2p ph2 t2 vdd vdd sg13_lv_pmos w=5.1u l=0.13u
* ph2b (complement, 3 stages; sized for 50 fF + 10 fF)
xc2n u2 p2 vss vss sg13_lv_nmos w=0.72u l=0.13u
xc2p u2 p2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xd2n v2 u2 vss vss sg13_lv_nmos w=1.7u l=0.13u
xd2p v2 u2 vdd vdd sg13_lv_pmos w=4.2u l=0.13u
xe2n ph2b v2 vss vss sg13_lv_nmos w=3.3u l=0.13u
xe2p ph2b v2 vdd vdd sg13_lv_pmos w=8.2u l=0.13u
.ends clkdrv
