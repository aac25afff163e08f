* junction areas as the kit wrapper computes them for one finger with end contacts
* (as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u)); the drawn core replaces them
.subckt tgate vin hold ph1 ph1b ph2 ph2b vdd vss

* main nmos, four fingers of 1.25u: 5u, sized with the pmos against hold leakage at ff_hot
xmn1 vin ph1 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmn2 vin ph1 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmn3 vin ph1 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmn4 vin ph1 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* main pmos, eight fingers of 4.5u: 36u narrows the mid-rail dead zone at ss_cold
xmp1 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp2 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp3 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp4 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp5 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp6 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp7 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp8 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* n dummy, half the main fingers, shorted on the hold node
xdn1 hold ph2 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xdn2 hold ph2 hold vss sg13_lv_nmos w=1.25u l=0.25u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* p dummy, half the main fingers
xdp1 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp2 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp3 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp4 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends
