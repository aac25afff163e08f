.subckt bias vbp on off vdda vss

* pmos mirror
xpb vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1    ; unit of the buffer's current sources
xpa vbn vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1    ; same unit

* nmos pair, 1 to 4
xn1 vbn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1       ; moderate inversion at 5 uA, long for matching
xn2a vbp vbn degen vss sg13_hv_nmos w=4u l=2u ng=1    ; four units of xn1
xn2b vbp vbn degen vss sg13_hv_nmos w=4u l=2u ng=1
xn2c vbp vbn degen vss sg13_hv_nmos w=4u l=2u ng=1
xn2d vbp vbn degen vss sg13_hv_nmos w=4u l=2u ng=1
xr degen vss vss rppd w=1u l=85u b=0                  ; 85 squares, 22 kohm at tt, sets 5 uA

* start-up
* kick starts low, so xkick feeds vbn from the first volts of the supply. Once the
* mirror runs, xsense lifts kick to vdda and only the pull-down carries current.
xsense kick vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1   ; mirror unit, outdrives the pull-down about fifteen times
* pull-down, about 0.3 uA: four 25 um devices in series, 100 um of channel that the
* generator can't draw as one gate
xpd1 vss vss pull1 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xpd2 pull1 vss pull2 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xpd3 pull2 vss pull3 vdda sg13_hv_pmos w=0.3u l=25u ng=1
xpd4 pull3 vss kick vdda sg13_hv_pmos w=0.3u l=25u ng=1
* about 20 fF on each inner node. With nothing but the channels there, the model's charge
* partition drove pull3 to -8 V as kick rose on wake, and the time step collapsed
xpull_cap1 pull1 vss cap_cmim w=3.6u l=3.6u
xpull_cap2 pull2 vss cap_cmim w=3.6u l=3.6u
xpull_cap3 pull3 vss cap_cmim w=3.6u l=3.6u
xkick vbn kick kick_source vdda sg13_hv_pmos w=1u l=1u ng=1   ; a few uA peak into vbn, off at kick near vdda
xkick_open kick_source off vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1   ; eight times xkick's w/l, so the kick is not starved

* power-down
* kick is held at vss rather than vdda, so the start-up device conducts as soon as off
* falls and the weak pull-down xpd stays out of the wake path
xoff_vbp vbp on vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; every pmos unit of bias and buffer off
xoff_vbn vbn off vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_kick kick off vss vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends
