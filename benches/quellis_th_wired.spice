* the top cell's instances as in blocks/quellis_th.spice, with its wires estimated, for
* benches that take every block as a leaf cell. The macro's own configuration simulates
* the drawn wires instead
.subckt quellis_th vin clk en vout vdd vdda vss
xphase clk en p1 p2 vdd vss nonoverlap
xcore vin hold p1 p2 vdd vss sampler
xenable en on off vdd vdda vss enable
xbias vbp on off vdda vss bias
xbuf hold vout vout vbp off vdda vss buffer

* wire load estimates
cwire_vout vout vss 20f
cwire_vbp vbp vss 20f
cwire_p1 p1 vss 10f
cwire_p2 p2 vss 10f
.ends
