.subckt buffer inp inn out vbp off vdda vss

* tail, eight bias units: 40 uA, for the input pair's noise at gbw near 13 MHz
xtail1 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail2 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail3 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail4 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail5 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail6 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail7 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xtail8 tail vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1

* input pair, bulk on vdda so |vtp| near 1.1 V keeps the tail saturated at 0.2 V in;
* l=0.75u keeps gate charge off the hold node while the gain stays above 74 dB at ff_hot
xin_p n1 inp tail vdda sg13_hv_pmos w=72u l=0.75u ng=4
xin_n nd inn tail vdda sg13_hv_pmos w=72u l=0.75u ng=4

* mirror load, long and at low gm/id for gain and noise
* xlevel drops the diode's drain to about xout's gate voltage, so both mirror
* devices see one drain voltage and the systematic offset cancels
xlevel nd ndd vss rppd w=1u l=60u
xmirror_d ndd nd vss vss sg13_hv_nmos w=30u l=3u ng=3
xmirror_o n1 nd vss vss sg13_hv_nmos w=30u l=3u ng=3

* output stage: vdsat near 0.13 V at ff_hot, so it stays saturated at 0.2 V out
xout out n1 vss vss sg13_hv_nmos w=640u l=0.7u ng=32

* output source, fourteen bias units: 70 uA. A rising output slews on this current alone
* into the load, xcout and the miller capacitor, so it sets the settling at ss_cold
xsource1 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource2 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource3 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource4 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource5 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource6 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource7 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource8 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource9 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource10 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource11 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource12 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource13 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xsource14 out vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1

* miller compensation, about 0.84 kohm and 3 pF. The zero resistor's noise reaches the
* output as about gm2 rz times kT/C of the output node, so rz is as low as the phase
* margin allows
xzero n1 nz vss rppd w=1u l=3u
* six 18.2 um units, 3.0 pF, one array with xcout's units; the generator draws 30 um at most
xmiller1 nz out cap_cmim w=18.2u l=18.2u
xmiller2 nz out cap_cmim w=18.2u l=18.2u
xmiller3 nz out cap_cmim w=18.2u l=18.2u
xmiller4 nz out cap_cmim w=18.2u l=18.2u
xmiller5 nz out cap_cmim w=18.2u l=18.2u
xmiller6 nz out cap_cmim w=18.2u l=18.2u

* output node, 2 pF beside the 1 pF next stage: the output device's and the zero
* resistor's noise fall as 1/c there and not with the loop bandwidth
xcout1 out vss cap_cmim w=18.2u l=18.2u   ; four of the miller's units
xcout2 out vss cap_cmim w=18.2u l=18.2u
xcout3 out vss cap_cmim w=18.2u l=18.2u
xcout4 out vss cap_cmim w=18.2u l=18.2u

* power-down, with vbp at vdda: second stage off and the output at vss
xoff_gate n1 off vss vss sg13_hv_nmos w=1u l=0.5u ng=1   ; small, to keep its drain off the miller node
xoff_out out off vss vss sg13_hv_nmos w=2u l=0.5u ng=1     ; pulls xcout and the next stage to vss
.ends
