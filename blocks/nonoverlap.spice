.subckt nonoverlap clk en p1 p2 vdd vss

* clock gate: the generator's clock is clk or the complement of en. The track side takes
* its complement, nor(clk, enb), and the hold side takes it inside its own nor, so with en
* low p1 stays high (track) in every clock state and nothing behind the gate switches.
* The gate holds no state, and adds no stage to the path from clk to either phase
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; static in operation, smallest load on en
xen_p enb en vdd vdd sg13_lv_pmos w=0.74u l=0.13u

* gated clock's complement, clkb = nor(clk, enb), in place of the plain clock inverter
xg1n clkb clk vss vss sg13_lv_nmos w=0.74u l=0.13u        ; as the plain inverter's nmos
xg2n clkb enb vss vss sg13_lv_nmos w=0.74u l=0.13u
xg1p clkb_stack enb vdd vdd sg13_lv_pmos w=2.24u l=0.13u  ; two in series, twice the plain inverter's
xg2p clkb clk clkb_stack vdd sg13_lv_pmos w=2.24u l=0.13u ; pmos; clk nearest the output, whose rise sets the sampling instant

* track latch side, first = nor(clkb, second_late)
xna1 first clkb vss vss sg13_lv_nmos w=0.74u l=0.13u
xna2 first second_late vss vss sg13_lv_nmos w=0.74u l=0.13u
xpa1 first_stack clkb vdd vdd sg13_lv_pmos w=2.0u l=0.13u            ; two in series, twice the nmos
xpa2 first second_late first_stack vdd sg13_lv_pmos w=2.0u l=0.13u

* hold side, second = nor(clk, enb, first_late), the gated clock nor first_late
xnb1 second clk vss vss sg13_lv_nmos w=0.74u l=0.13u
xnb2 second first_late vss vss sg13_lv_nmos w=0.74u l=0.13u
xnb3 second enb vss vss sg13_lv_nmos w=0.74u l=0.13u      ; holds p2 low in power-down
xpb3 second_stack2 enb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ; three in series, three times the nmos; enb,
xpb1 second_stack clk second_stack2 vdd sg13_lv_pmos w=3.0u l=0.13u ; static, at vdd, and first_late, the
xpb2 second first_late second_stack vdd sg13_lv_pmos w=3.0u l=0.13u ; last to fall, nearest the output

* non-overlap delays
* the rising phase waits for the other's chain, so the chain sets the gap. ss is read
* cold and ff hot, where the long-channel delays nearly cancel, so the gap stays near
* 1.8 to 1.9 ns at the three corners; ss at 85 C gives about 2.5 ns and ff at -40 C about 1.3 ns
xdelay1 first first_late vdd vss nonoverlap_delay
xdelay2 second second_late vdd vss nonoverlap_delay

* output buffers into the drivers' first stages, about 6 um of gate
xo1n first_bar first vss vss sg13_lv_nmos w=0.74u l=0.13u
xo1p first_bar first vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xo2n p1 first_bar vss vss sg13_lv_nmos w=1.5u l=0.13u
xo2p p1 first_bar vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xo3n second_bar second vss vss sg13_lv_nmos w=0.74u l=0.13u
xo3p second_bar second vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xo4n p2 second_bar vss vss sg13_lv_nmos w=1.5u l=0.13u
xo4p p2 second_bar vdd vdd sg13_lv_pmos w=3.2u l=0.13u
.ends nonoverlap

.subckt nonoverlap_delay in out vdd vss
* a rising input passes at once and a falling one late, so a phase cut short by en still
* leaves the other phase waiting the whole delay. Each stage's long device sets the gap.
* The short devices are wide so that a pulse of a few hundred ps reaches the far end
* before it reaches a switch gate, which slow nmos at -40 C otherwise prevents
xd1n n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u
xd1p n1 in vdd vdd sg13_lv_pmos w=1.0u l=1.15u      ; delay about as l squared, 1.6 ns a chain at tt
xd2n n2 n1 vss vss sg13_lv_nmos w=0.5u l=1.15u
xd2p n2 n1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
xd3n n3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd3p n3 n2 vdd vdd sg13_lv_pmos w=1.0u l=1.15u
xd4n out n3 vss vss sg13_lv_nmos w=0.5u l=1.15u
xd4p out n3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
.ends nonoverlap_delay
