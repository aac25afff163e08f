.include nonoverlap.spice
.include sampler.spice
.include enable.spice
.include bias.spice
.include buffer.spice

.subckt quellis_th vin clk en vout vdd vdda vss
xphase clk en p1 p2 vdd vss nonoverlap
xcore vin hold p1 p2 vdd vss sampler
xenable en on off vdd vdda vss enable
xbias vbp on off vdda vss bias
xbuf hold vout vout vbp off vdda vss buffer
.ends
