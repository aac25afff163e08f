Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken. Figures name the bench and corner that showed them, run with ``signoff sim`` on the schematic.

Switch width against droop
--------------------------

A first switch of 6 um NMOS and 40 um PMOS at L = 0.25 um, driven by ideal phases onto C_H and C_in, drooped 0.53 mV over the hold at ff_hot and 1.26 V with the hold at 0.2 V and the input at 1.0 V. The gate current of the on N dummy and the off-leakage of both main devices all charge the hold node in that case. The widths were cut to 5 um and 36 um, which gives up about 1.3 dB of the tracking estimate at ss_cold (switch screen record).

Buffer input charge kicked back into the hold node
--------------------------------------------------

With a 160 um by 1 um input pair in the buffer, the droop bench at ff_hot and 1.14 V read -0.63 mV with the hold at 1.0 V, against 0.42 mV expected from leakage alone. The hold node moved by 0.3 mV between 10 and 20 ns into hold. The pedestal pulse of the main switch, cancelled 2 ns later by the dummies, makes the follower's tail node move, and the input pair's gate charge flows back into the hold node while the buffer settles. The pair was shrunk to 72 um by 0.75 um, which cut the error to 0.45 mV with the gain still 75 dB at 0.2 V out at ff_hot.

Buffer noise
------------

With a 1 pF Miller capacitor the noise bench gave 193 uVrms at tt, 188 uVrms of it from the buffer in hold. The buffer's mid-band noise goes as kT over the Miller capacitor, and above the loop bandwidth the output stage adds a floor of about 70 uVrms into the 1 pF load. The Miller capacitor was raised to 3 pF and the tail to eight bias units (40 uA), which keeps the loop bandwidth near 13 MHz and gives 141 uVrms in all at ff_hot. A filter capacitor on vbp was tried and changed nothing, so the bias is not a noise source here.

Buffer phase margin, offset and gain
------------------------------------

The first buffer had 48 degrees of phase margin, because the mirror pole and the output pole sat too close to the crossover. A smaller input pair, a longer mirror and a retuned nulling resistor raised it above 60 degrees. Its systematic offset reached 0.45 to 0.73 mV at ff_hot with an 8 uA reference, because the output device's gate sits 60 to 140 mV below the mirror diode. A resistor in series with the diode now levels the two mirror drains, and the offset is 0.25 mV or less. An L = 2 um mirror let the gain at 0.2 V out fall below 74 dB at ff_hot, and L = 3 um restored it.

Bias start-up
-------------

An always-on PMOS holding a kick node high drew 2.3 uA, most of the bias budget. A stack of four long PMOS devices replaced it at 0.15 uA, but its gate load made the node rise so slowly that the reference started 1.55 us after the 1 us ramp ended. The start-up was turned around so that the kick device is a PMOS whose gate starts low and conducts from the first volts of the supply, and the start moved to 0.05 us after the ramp at tt. Without any start-up circuit the reference stays at zero at tt with the 1 us ramp and at ss_cold with both ramps, while at ff_hot leakage starts it, so the planted start-up fault is caught at tt and ss_cold only.
