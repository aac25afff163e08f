.include tgate.spice
.include chold.spice
.include clkdrv.spice

.subckt sampler vin hold p1 p2 vdd vss
xdrv p1 p2 ph1 ph1b ph2 ph2b vdd vss clkdrv
xgate vin hold ph1 ph1b ph2 ph2b vdd vss tgate
xcap vin hold vss chold

* wire load estimates, to be replaced by the extracted core
cwire_vin vin vss 15f
cwire_hold hold vss 15f
cwire_ph1 ph1 vss 8f
cwire_ph1b ph1b vss 15f
cwire_ph2 ph2 vss 6f
cwire_ph2b ph2b vss 12f
.ends
