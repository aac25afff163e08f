.include tgate.spice
.include chold.spice
.include clkdrv.spice

.subckt sampler vin hold p1 p2 vdd vss
xdrv p1 p2 ph1 ph1b ph2 ph2b vdd vss clkdrv
xgate vin hold ph1 ph1b ph2 ph2b vdd vss tgate
xcap vin hold vss chold

.ends
