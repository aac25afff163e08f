* junction areas as the kit wrapper computes them for one finger with end contacts
* (as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u)); the extracted core gives its own
.subckt tgate vin hold ph1 ph1b ph2 ph2b vdd vss

* main nmos, two fingers of 10u
xmn1 vin ph1 hold vss sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; wide fingers conduct more per um near threshold at ss_cold
xmn2 vin ph1 hold vss sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; two, so the dummy is exactly one finger

* main pmos, twenty-four fingers of 4.5u
xmp1 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u   ; 108u closes the mid-rail dead zone with the nmos; wider fingers conduct less per um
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
xmp13 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp14 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp15 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp16 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp17 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp18 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp19 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp20 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp21 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp22 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp23 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmp24 vin ph1b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* n dummy, half the main fingers, shorted on the hold node
xdn1 hold ph2 hold vss sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; its gate tunnelling sets the droop with hold at 0.2 V

* p dummy, half the main fingers
xdp1 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u   ; its gate tunnelling sets the droop with hold at 1.0 V
xdp2 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp3 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp4 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp5 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp6 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp7 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp8 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp9 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp10 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp11 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdp12 hold ph2b hold vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends
