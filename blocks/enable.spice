.subckt enable en on off vdd vdda vss

* en complement
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1     ; l=0.25u keeps the leakage low at ff_hot
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1

* level shifter
xpull_on onb en vss vss sg13_hv_nmos w=4u l=0.45u ng=1   ; kit minimum l, 36 times the load's w/l
xpull_off offb enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xload_on onb offb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1  ; loses 1 to 7 at ss, 1.14 V, -40 C
xload_off offb onb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* the detector's weak load lifts absent slowly after a fast vdda ramp, which would leave
* offb floating near mid-rail. xstart holds offb at vss until the detector takes over.
xstart offb vss cap_cmim w=6u l=6u                        ; about 55 fF, several times offb's coupling to vdda

* output buffers
xon_p on onb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1      ; kit minimum l for hv pmos
xon_n on onb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xoff_p off offb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xoff_n off offb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* vdd-present detector
* absent follows vdda while vdd is off, and xhold then keeps the latch in power-down
* whatever its mismatch would give
xsense absent vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; outdrives xstack several hundred times at ss_cold
xstack absent vss vdda vdda sg13_hv_pmos w=0.3u l=600u ng=1 ; 32 to 82 nA over the corners, one channel with no inner node
xhold offb absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; off high within 0.16 us of vdd falling
.ends
