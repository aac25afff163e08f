* the feedback of each nor comes through a chain of long-channel inverters, so a
* falling phase is fast and the rising one waits a chain delay. the slow process is
* cold and the fast one hot, so the chain's delay, about 1.78 ns at all three corners,
* moves little between them; ss at 85 C gives 2.4 ns and ff at -40 C 1.3 ns
.subckt nonoverlap clk p1 p2 vdd vss
* input inverter: clkb = not clk
xi0n clkb clk vss vss sg13_lv_nmos w=0.74u l=0.13u
xi0p clkb clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
* NOR A: a1 = NOR(clkb, d2)    (a1 ~ p1)
xna1 a1 clkb vss vss sg13_lv_nmos w=0.74u l=0.13u
xna2 a1 d2   vss vss sg13_lv_nmos w=0.74u l=0.13u
xpa1 sa clkb vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xpa2 a1 d2   sa  vdd sg13_lv_pmos w=2.0u l=0.13u
* NOR B: a2 = NOR(clk, d1)     (a2 ~ p2)
xnb1 a2 clk vss vss sg13_lv_nmos w=0.74u l=0.13u
xnb2 a2 d1  vss vss sg13_lv_nmos w=0.74u l=0.13u
xpb1 sb clk vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xpb2 a2 d1  sb  vdd sg13_lv_pmos w=2.0u l=0.13u
* delay chains: a1 -> d1 and a2 -> d2 (non-inverting)
xdl1 a1 d1 vdd vss nov_dly4
xdl2 a2 d2 vdd vss nov_dly4
* output buffers p1 = buf(a1), p2 = buf(a2); they drive clkdrv's first stages (~6 um of gate)
xo1n b1 a1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xo1p b1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xo2n p1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xo2p p1 b1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xo3n b2 a2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xo3p b2 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xo4n p2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xo4p p2 b2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u
.ends nonoverlap

* nov_dly4: four long-L inverters in series (in -> out, non-inverting), ~1.55 ns at tt
.subckt nov_dly4 in out vdd vss
xd1n n1  in vss vss sg13_lv_nmos w=0.5u l=0.94u
xd1p n1  in vdd vdd sg13_lv_pmos w=1.0u l=0.94u
xd2n n2  n1 vss vss sg13_lv_nmos w=0.5u l=0.94u
xd2p n2  n1 vdd vdd sg13_lv_pmos w=1.0u l=0.94u
xd3n n3  n2 vss vss sg13_lv_nmos w=0.5u l=0.94u
xd3p n3  n2 vdd vdd sg13_lv_pmos w=1.0u l=0.94u
xd4n out n3 vss vss sg13_lv_nmos w=0.5u l=0.94u
xd4p out n3 vdd vdd sg13_lv_pmos w=1.0u l=0.94u
.ends nov_dly4
