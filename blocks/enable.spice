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
xsense absent vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; outdrives the load several hundred times at ss_cold
* detector load, 32 to 82 nA over the corners: twenty-four 25 um devices in series,
* 600 um of channel folded so the block stays 25 um tall
xstack1 absent vss load1 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack2 load1 vss load2 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack3 load2 vss load3 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack4 load3 vss load4 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack5 load4 vss load5 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack6 load5 vss load6 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack7 load6 vss load7 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack8 load7 vss load8 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack9 load8 vss load9 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack10 load9 vss load10 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack11 load10 vss load11 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack12 load11 vss load12 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack13 load12 vss load13 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack14 load13 vss load14 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack15 load14 vss load15 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack16 load15 vss load16 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack17 load16 vss load17 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack18 load17 vss load18 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack19 load18 vss load19 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack20 load19 vss load20 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack21 load20 vss load21 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack22 load21 vss load22 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack23 load22 vss load23 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xstack24 load23 vss vdda vdda sg13_hv_pmos w=0.3u l=25u ng=1
xhold offb absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; off high within 0.16 us of vdd falling
.ends
