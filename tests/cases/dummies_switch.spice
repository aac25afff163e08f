* a switch of two 3u nmos and twelve 4.5u pmos fingers with one nmos and six pmos dummies,
* the schematic against which the dummy-count cases are written
.subckt tgate vin hold ph1 ph1b ph2 ph2b vdd vss
xmn1 vin ph1 hold vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn2 vin ph1 hold vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp1 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp2 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp3 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp4 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp5 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp6 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp7 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp8 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp9 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp10 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp11 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp12 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdn1 hold ph2 hold vss sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdp1 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp2 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp3 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp4 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp5 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp6 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends
