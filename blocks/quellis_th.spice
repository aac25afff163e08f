.subckt quellis_th vin clk vout vdd vdda vss
xphase clk p1 p2 vdd vss nonoverlap
xcore vin hold p1 p2 vdd vss sampler
xbias vbp vdda vss bias
xbuf hold vout vout vbp vdda vss buffer

* wire load estimates
cwire_vout vout vss 20f
cwire_vbp vbp vss 20f
cwire_p1 p1 vss 10f
cwire_p2 p2 vss 10f
.ends
