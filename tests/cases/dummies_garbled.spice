* extracted sampler core, cut short before its devices
.subckt sampler vin hold p1 p2 vdd vss
X0 vin ph1
