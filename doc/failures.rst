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

Clock driver loads and skew
---------------------------

The drivers were first sized on MOS gate loads chosen by width, but a gate whose source and drain sit at mid-rail is off for most of the swing, so a 10 um NMOS gave only 13 fF of switched charge where 40 fF was meant. With loads sized by measured charge the edges slowed to 110 ps at tt and 142 ps at ss_cold, and the drivers were made about 1.5 times wider (70 to 86 ps at tt). The three-inverter complement path was slower than the two-inverter true path, so ph1 and ph1b crossed 37 ps apart at tt and 50 ps at ss_cold, and the first inverter of the true path and the middle stages of the complement path were retuned to 6.5 ps or less. Once loaded by the real switch, whose 5 um main NMOS is lighter than the estimate, the crossing grew to 18.6 ps at ss_cold in the phases bench. The last stage of the ph1 driver was widened to 4 um and 9.7 um, which gives 8 to 9 ps at every corner. Note that a narrower stage made the skew worse, because the stage before it then switches faster.

Non-overlap length
------------------

The first delay chains, four inverters at L = 1.0 um, gave 1.96 ns of non-overlap. The chain delay goes about as L squared, so L = 0.94 um was taken, which centres it near 1.78 ns at all three corners.

Start-up deck under the planted fault
-------------------------------------

With the start-up fault applied, the start-up deck stopped at ff_hot with a time step too small, first at the initial point on the clock node, where the whole circuit's analog supply stepped from zero under uic, and then at 4.7 us on vbp. A check that crashes catches nothing, so the fault did not count. The whole circuit's analog supply now ramps in 1 us like the bias's own, and the fast run's largest time step is 5 ns in place of 20 ns. The deck then runs at every corner with and without the fault, and the fault fails both start-up rows at tt and ss_cold.

Switch screen per um of a wide finger
-------------------------------------

The first switch screen measured single 10 um fingers and scaled them per um of width. Near threshold the lv devices conduct per um according to their finger width, and a 1.25 um NMOS finger conducts about 40 % less per um at mid-rail at ss_cold than a 10 um one. The first-cut gate, four 1.25 um NMOS and eight 4.5 um PMOS fingers, peaked at 1415 Ohm at 0.55 V at ss_cold against the 940 Ohm that the screen predicted, so its tracking spur was about 3 dB worse than recorded. The screen now builds every candidate gate as the tgate block writes it, with its dummies, and the switch was chosen again from it.

Droop read before the input settled
-----------------------------------

With the input step moved 5 ns into hold and the droop read from 30 ns, the resized core showed 0.477 mV at ff_hot and 1.26 V, and about 0.1 mV at tt and ss_cold, where leakage is negligible. The input settles through the 1 kOhm source into the 8.4 pF C_in with a time constant near 8.6 ns, so at 30 ns it was still moving, and its coupling into the floating hold node was read as droop. The droop is now read from 470 ns, 65 ns after the step, which gives 0.411 mV at ff_hot and 0.009 mV at ss_cold.

Layout fault too small after the resize
---------------------------------------

The first layout fault left one P dummy finger out of the row. With six P dummies it raised the core pedestal to 2.2 to 3.2 mV, but after the resize to twelve P dummies and 8.4 pF a side it gave only 0.82 to 1.19 mV, inside the 1.5 mV limit, so the pedestal row could not catch it. The pedestal row's fault now leaves out the single N dummy finger (2.0 to 3.3 mV). The P dummy slip is kept as a second fault, which LVS catches by the merged width of the P dummies.

Core layout rules
-----------------

A single Metal5 sheet under the capacitor array failed the kit's 30 um slit rule, so the bottom plates sit on Metal5 strips. The clock drivers' n-wells needed ties between their columns to meet LU.b. With the hold buses first drawn away from the switch rows, a gate of two 3 um NMOS and twelve 4.5 um PMOS fingers coupled 7.49 fF from vin to hold, and moving the buses next to the rows brought it to 6.82 fF.

Start-up deck on the extracted core
-----------------------------------

With the extracted core in the whole circuit, the start-up deck stopped with a time step too small on the reference node at ss_cold, 62 us into the 100 us ramp, although the schematic ran. Shunt resistors of 1 TOhm on every node (rshunt) let it run at the three corners, and the planted start-up fault still fails the start-up rows at tt and ss_cold. The corner crossings then stopped the same way with ss devices and bcs passives, and the slow ramp's largest step was cut from 100 ns to 20 ns, which runs at every corner and crossing.

Model input held flat at its own time steps
-------------------------------------------

The first real-number model advanced its state on a 5 ns tick of its own as well as on each move of the input. Where the tick came first at an instant at which the input also moved, the input was taken as flat over that step and then jumped, so the model saw a staircase in place of the straight lines between input events. With a test table of R_on, the 64-point SFDR moved by 0.2 dB between input updates every 1 ns and every 5 ns. The clock edges now wait for the input's next event and are placed on its straight line, and the tick acts only after 20 ns without an input event. The two update rates then agree within 0.001 dB.

Model run time
--------------

The first model integrated the tracking network by the trapezoidal rule in steps of 0.25 ns. Icarus took 9 s for 66 periods, which is about 140 s for each corner's 1024-point record. Each step is now solved exactly for a straight-line source, with R_on held at the mean node voltage expected at mid-step, so the step can be 5 ns in track. The 1024-point record takes about 11 s, and steps of 0.5 ns and 8 ns give the same SFDR within 0.005 dB.

Model against the transistor spectrum at tt
-------------------------------------------

The first model took C_in and C_H as single values from a 1 MHz AC run at 0.6 V. The 64-point spectrum of the whole circuit on transistors (extracted core, spectrum record) gave 64.73 dB at tt against the model's 66.39 dB. The transistors' third harmonic was 21 % larger with the same phase, and their second harmonic had the opposite phase to the model's. The cause is the on switch's channel charge, which moves with the input as the NMOS turns off and the PMOS turns on, and is drawn through the 1 kOhm source. It adds about 0.21 pF of swing to the two node capacitances over the input range at tt. The model bench now measures C_in and C_H at 17 input levels, with vin and hold moved together at 1 MHz, and the model takes both at the mean node voltage of each step. The model then gives 65.04 dB at tt, within 0.31 dB of the transistors (spectrum record), and both harmonics agree in size and phase.

Nyquist bin and infinite samples in the spectrum code
-----------------------------------------------------

The known-answer cases of model/measure.tcl found two faults. A real tone at bin N/2 reads twice its amplitude there, so a spur at the Nyquist bin was reported 6.02 dB high, and a record line of Infinity or 1e400 was read as a sample. The Nyquist bin is now halved before the search, and any value beyond 1e308 is refused.

Model pedestal taken as a unit slip
-----------------------------------

At ss_cold the model's pedestal agreed with the transistors within 0.007 mV, under a thirtieth of the 0.3 mV limit, and the sign-off took the figure as printed in the wrong unit and gave the row no value. The model bench names ped_err_mv in its as_printed list, because the figure is right in mV.

Switch fault too small once the model carried the channel charge
----------------------------------------------------------------

The first switch fault left one of the two main NMOS fingers out of the layout. With C_in and C_H as single values it took the model's SFDR at tt from 66.2 dB to 60.4 dB, but once the model carried the capacitances against input it gave 62.6 dB against a design figure of 64.8 dB, so the row at tt and ff_hot no longer caught it. Leaving out both main NMOS fingers left the low inputs untracked, and the model bench stopped on a node far from its level, which is a crash and not a catch. The fault now leaves out every second main PMOS finger, with the twelve P dummies still in place. The swing of R_on grows and the over-cancelled p channel charge bends the pedestal from -2.5 mV at 0.2 V to -5.6 mV at 1.0 V, which gives 57.8 dB at tt.

Unreadable test cases passed uncounted
--------------------------------------

When the three case runners were given one shared count (tests/tally.tcl), the paths that reject an unreadable case still printed FAIL but added to a counter that no longer fed the verdict, so a runner with a garbled case file exited 0. A case with an unknown key, tried in place, showed it. Those paths now go through the shared count as failures.

Power-down bench without an operating point at ss_cold
-------------------------------------------------------

The first powerdown deck started with clk low, so the operating point had a floating hold node, and at ss_cold gmin and source stepping both failed. The deck now starts in track with en high, and powers down 1 us into the run.

Wake time counted for an output that never woke
-----------------------------------------------

The first powerdown deck took the wake time against vout's own final value. With the enable fault planted, the bias never started again after power-down, vout stayed at 0 V, and the deck reported a wake time of 0.002 us, a pass. An output that ends more than 10 mV from the input level now takes the whole 3.95 us window as its wake time, which fails the row.

Level shifter floating on a fast vdda ramp
------------------------------------------

The enable block's vdd detector charges its twelve-device load stack for about 10 us after vdda comes up. With a 1 us ramp and vdd absent, the latch node offb floated near 1.8 V for that time, and on and off were both low together at tt and ss_cold until the detector took over. A 55 fF cap_cmim from offb to vss now holds it at vss through the ramp, so off reaches vdda within 0.2 us at every corner. It slows en rising to off falling from about 2 ns to 6 ns.

vdda current read while the detector charged
--------------------------------------------

The startup deck first read the vdda current in the microsecond before vdd rose, 2 us after a 1 us ramp. At ff_hot that gave 1.08 uA against the 1 uA row, which was the detector's load stack still charging, since the 100 us ramp gave 0.024 uA. vdd now stays off for 20 us after the ramp, and the row reads the current once the stack has charged (0.035 uA at ff_hot). The early figure is still printed as vdda_early_ua.

Start-up deck stalled on the vdd ramp
-------------------------------------

With a first-cut enable block, the startup deck stopped with a timestep too small on node clk while vdd ramped through 0.8 V at ss_cold and ff_hot, where the level shifter flipped as en followed vdd. A 1 ns largest step with maxord=2 got through in a trial run, and the final enable block, with weaker pull-downs and the hold capacitor on offb, runs at the deck's 5 ns step at every corner.

Output node reworked for noise margin
-------------------------------------

The noise bench gave 129.5 uVrms at ff_hot, and its contributions by device put the buffer's output device (67 uV) and Miller zero resistor (65 uV) first, both acting on the output node. Three buffers were run toward 105 uV at every corner, each with the noise, loop and settle benches at the three corners unless named (``signoff sim``, sampler core extracted, buffer as schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - Noise, tt / ss_cold / ff_hot (uVrms)
     - Settling, tt / ss_cold / ff_hot (mV)
     - Phase margin (deg), power at tt (uW)
   * - 1. 2 pF on the output (two 1 pF cells), twelve output units, Miller capacitor 4 pF, eleven tail units
     - 86.0 / 73.2 / 101.3
     - 0.23 / 262 / 0.21
     - 79.0 to 85.6, 419
   * - 2. as 1, with the zero resistor halved to three squares (noise at ff_hot, loop at ff_hot and ss_cold)
     - ff_hot 95.4
     - 0.025 / 325 / 0.22
     - 67.1 to 73.4
   * - 3. 2 pF on the output, twelve output units, the zero resistor halved, Miller capacitor and tail as before
     - 86.4 / not run / 100.6
     - 0.046 / 7.1 / 0.011
     - 66.0 to 69.8

Each attempt missed the settling row at ss_cold, where every bias unit gives 3.8 uA. A rising output turns the output device off, n1 falls to about 0.1 V, and the output slews on the source units' current alone into the load, the added capacitor and the Miller capacitor, about 6 V/us in attempt 1. When it reaches the level, n1 must first climb back by about 0.5 V, and the output overshoots by 0.3 V at 250 ns. Raising the Miller capacitor and the tail, as first planned, makes this worse. The zero resistor's noise reaches the output as about gm2 Rz times kT/C of the output node, and halving it took its part from 49 to 39 uV at ff_hot for about 12 degrees of phase margin. The buffer taken is attempt 3 with fourteen output units (70 uA at tt), which settles to 0.080 mV at ss_cold and gives 100.8 uVrms at ff_hot. Sixteen units settled to 0.088 mV and were not needed.

Bias start-up stack swinging on wake
------------------------------------

With the reworked buffer, the model bench's wake deck at ss_cold (1.0 V in) stopped with a time step too small about 92 ns after en rose, naming en, and so did the powerdown bench at ss_cold for two of the buffers tried (0.2 V in, en rising in hold). A run that kept every node showed the bias's pull1 at -10 V and pull2 at -3.8 V while kick rose by 2 V in 20 ns, and the landed buffer showed the same swing in a run that happened to converge. The quasi-static model draws part of each 50 um stack device's channel charge through its drain, and the inner nodes carry nothing else. The channel's transit time is near 60 ns, longer than kick's edge, so the swing is an artifact of the model that no function depends on. A 20 fF cap_cmim on each inner node kept pull1 above 0.6 V and let both decks run, but with any capacitor added to the bias (on the stack, on kick, on vbn or on the start-up switch's node) the planted kick-switch fault found no operating point at tt, every node NaN. Its start-up switch's node is left to leakage in operation, the DC operating point fails there with or without the capacitors, and only ngspice's transient fallback had reached it. The capacitors were therefore taken out again. The wake deck of the model bench now takes a largest step of 2 ns in place of 5 ns, and runs at every corner with the swing still in place. Its wake times agree with the powerdown bench's at 5 ns within 6 ns (0.325 against 0.319 us at ss_cold, 0.175 against 0.173 us at ff_hot, ``signoff sim`` on commit 6da21a6). A powerdown run that started in power-down found no operating point at tt and ss_cold even without the fault, so the deck still starts with en high. The circuit's operating point is the subject of the skew-corner work.

No operating point at the fs corners
------------------------------------

At the kit's fs corner (slow NMOS, fast PMOS) at -40 C, with vdda at 3.0 or 3.6 V, and at 27 C, the whole-circuit decks stopped before their first time point, every node NaN. An operating-point check of every whole-circuit deck at the three corners and the twelve crossings (each deck's control section replaced by ``op``, on commit 292a3a1) failed in the phases, pedestal, pedestal_mc, droop, function, kickback, noise and powerdown decks at fs_cold, fs_cold_high and fs_typical, and passed everywhere else. ngspice tries four methods in turn, and each failed for its own reason.

- Newton's method from zero and gmin stepping fail at these corners on the whole circuit. No one block carries it. In the pedestal deck at fs_cold_high, taking out the buffer, driving clk from an ideal source, putting resistors in place of the delay chains, or a resistor in place of either stack each let the first Newton solve through, and an ideal enable block did not.
- Source stepping raises every source together, en with vdd. A DC sweep of one factor on both supplies (0 to 1 in steps of 0.002, pedestal deck at fs_cold_high) shows xsense pulling absent down at 0.45 of full scale, which releases xhold, while en's pull-down turns on only near 0.6. In between, offb is held by leakage alone (0.3 to 0.65 mV), and at 0.6 the latch flips. Source stepping can't follow the flip, but the sweep passes it in small steps and ends on the same operating point as a supply ramp.
- The transient fallback starts every node at zero with the supplies at full value. The inner nodes of the two 50 um PMOS stacks (eleven in the detector's load, three in the start-up pull-down) carry nothing but their neighbours' channels, and the quasi-static model's charge partition drove them to thousands of volts in the first picosecond (-2841 V on the inner node of a two-device stack), after which the step fell below its minimum. Any inner node in either stack stopped it.

The stacks are now one long channel each. The detector's load is 0.3 by 600 um, the stack's whole length, and draws the stack's current within 2 % (49.6 against 50.6 nA at tt with absent held low). The start-up pull-down is 0.3 by 100 um, half the stack's length and about 0.3 uA, because a 200 um channel stopped the model bench's wake deck at the fast_cold crossing (time step too small 1.5 ns after en fell, as kick fell by 2 V in 0.4 ns), while 100 um runs there. With no inner node, the transient fallback reaches the operating point in every deck at every corner and crossing of the same check, with no bench option, and the bias's swing on wake (Bias start-up stack swinging on wake) is gone with it. At fs_cold_high the operating point of the pedestal deck (on, off, vbp, vbn, kick, absent, p1, p2, hold and vout) equals, to the printed four digits, the end of a transient that ramps both supplies from zero in 1 us with clk and the input as the deck sets them. Newton's method and source stepping still fail at the fs corners, so those decks take their operating point from the transient fallback. A powerdown deck that starts in power-down now finds its operating point at tt, ss_cold, ff_hot and fs_cold.

Overlap at an en edge near a clk edge
-------------------------------------

With the clock gated by en, the powerdown bench's en edges near clk edges left 0.02 to 0.08 ns between a main gate and its dummy at every corner, against 1 ns. en rising 2.2 to 3.0 ns before clk rose (tt) opened a hold shorter than the delay chain. When clk rose, the hold side's delayed copy had not yet risen, so ph1 rose 0.06 ns after ph2 fell, and fell again for about 1.2 ns when the copy arrived. en falling 2 to 2.5 ns after clk fell did the same at the other edge. The delay chains delayed both edges alike, so a phase shorter than the chain never reached the other side in time. Each chain now passes a rising edge at once and delays a falling one, with a short device for the fast edge and a 1.4 um one for the slow edge in each stage, so a phase that en cuts short still makes the other wait the whole delay. The least non-overlap over every edge of the powerdown bench was then 1.69 to 1.76 ns at the three corners (``signoff sim`` on commit 29af391), but the crossings run found 0.07 to 0.13 ns at sf at -40 C and 85 C and at fs at 85 C. There a hold that en cut to about 0.35 ns still lifted p2 and ph2 fully, while the chain's four fast stages, slow with slow NMOS at -40 C, raised their output 0.46 ns after second rose, so the track side saw nothing to wait for and p1 rose as ph2 fell. The short devices of the chain are now three times wider, so that its fast path outruns the path to the dummy gates, and the long devices are 1.15 um to keep the gap near its former value. The least non-overlap over every edge is 1.77 to 1.82 ns at the three corners and 1.62 to 1.94 ns at the four crossings that had failed, and the phases bench gives 1.80 to 1.90 ns (``signoff sim`` on commit aa43450).

Model bench's operating points at the cold corners
--------------------------------------------------

The model bench's track and hold decks take an operating point for a DC sweep and for each of their AC points, and ngspice starts each one afresh. In the crossings run, the track deck stopped at fast_cold when one of its seventeen AC points found no operating point (run again with gear, the point after it read 7.91569 pF, the failed point's figure, against 7.91687 pF with the seeds below), and at the four cold skew crossings the hold deck's first point landed in a wrong state, 8.7 uA into the held node against 0.35 nA, which made the droop table 589 mV and the SFDR 19 dB. Each deck now first ramps both supplies from zero over 1 us and runs 20 us with clk and its sources as the deck sets them (``uic``, gear), seeds its operating point with the node voltages at the ramp's end (``.nodeset``), and fails unless vbp, vbn, kick, p1, p2, hold and vout at its operating point lie within 5 mV of the ramp's end. Both ramps and the agreement are printed in every run, so the evidence for the seeding stands in each run's log at every corner. With the seeds, every operating point of the track deck at fast_cold converged at the first Newton solve.

Operating points at the fs crossings after the wider chains
-----------------------------------------------------------

The crossings run on commit 79b2195 found every operating point but those of 1 and 2 of the 120 mismatch runs of pedestal_mc at fs_cold and fs_hot. After the delay chains' fast devices were widened (commit aa43450), the crossings run found none for the powerdown bench at fs_cold and fs_cold_high with 1.0 V in, for the model bench's wake deck at fs_cold and fs_cold_high and its fresh deck at fs_typical, and for 1 to 7 of the 40 mismatch runs of pedestal_mc at a level at fs_cold, fs_hot, fs_typical and fast_cold. Each stops with ngspice's gmin and source stepping and then its transient fallback failing, as before the long channels. No circuit node was found that differs between the two chains in a way that explains it, and the outcome moves with small changes anywhere in the circuit, as the ablations in No operating point at the fs corners showed. In one failing pedestal_mc run at fs_hot, a shunt of 1e12 Ohm on every node (``rshunt``) or nodesets on the enable and bias nodes reach the operating point and give the same pedestal, 0.0817 mV, but neither is taken as a bench option without a supply-ramp run of the same decks as its evidence. The next section mends it.

Operating points from a supply ramp
-----------------------------------

ngspice looks for an operating point with Newton's method, then gmin stepping (dynamic, then true), then source stepping, and last a transient that starts every node at zero with every source at its full value (its transient fallback, with no ramp). On the whole circuit the first three failed at tt as well (the pedestal_mc deck at tt with no mismatch), so the benches took their operating points from that fallback at every corner, and where it failed too the run stopped (previous section). Each transient deck of the whole circuit (droop, function, kickback, overload, pedestal, pedestal_mc, phases, powerdown, settle and spectrum) and the model bench's edge and wake decks now set the order with ngspice's optran command, in one script that each sources before its transient (benches/ramp_op.ctl): Newton's method, gmin stepping, source stepping, and last a 5 us transient, in steps of at most 10 ns, in which every source ramps from zero over the first 1 us. That last method is a power-up of the deck's own circuit. The DC, AC and noise decks, which converge at every corner and crossing, are unchanged.

Runs outside the project on commit 338d37c, with this order and with the ramp alone (``optran 1 0 0``, Newton's method and the stepping skipped):

- pedestal_mc at fs_cold, fs_typical, fast_cold and fs_hot, 40 seeds at each of 0.2, 0.6 and 1.0 V, where 1 to 7 runs a level had stopped: all 480 runs found their operating point, 448 by gmin stepping, 22 by source stepping and 10 by the ramp. The ramp alone, given 440 of these runs (all but fs_cold at 1.0 V), gave the same pedestal within 0.001 mV in 439 (224 to the printed digit). The other, seed 20 at fs_cold with 0.2 V, stopped in its first picoseconds with the time step too small, so the ramp is the last method and not the only one. With the new order that run took gmin stepping, and its pedestal, 0.0189 mV, lies within 0.0001 mV of that of the ramp alone in steps of 5 or 20 ns (0.0188 mV).
- At tt the node voltages of the pedestal_mc deck from the former fallback, from the ramp alone over 5 us and from the ramp over 20 us agree within 33 uV, except the node between the clk and first_late PMOS of the hold side's three-input nor (0.91 to 1.16 V), where both are off and only their leakage sets it.
- The pedestal, droop, settle, function, phases, powerdown and model benches at fs_cold and fs_typical with the ramp alone, against the crossings run below: the pedestal within 0.0002 mV, droop and feedthrough within 0.0001 mV, settling to the printed digit, the function errors within 0.0003 mV and the power within 0.01 uW, the powerdown bench's currents and wake times to six digits, its first valid sample within 0.0001 mV and its least non-overlap within 1.1 ps, the model's SFDR to the printed 0.01 dB and its pedestal error within 0.00005 mV, and the phases bench's gaps within 1.3 ps, its gate skew within 0.05 ps and its edges within 0.3 ps.
- The crossings run on commit 338d37c (doc/records/crossings.rst) found the operating point of every deck at every crossing, the 1440 mismatch runs of pedestal_mc among them: gmin stepping in 1082 of those, source stepping in 116 and the ramp in 242, and in the other transient decks gmin stepping in most, the ramp in ten and source stepping in eight. Newton's method alone found none.

Series stacks and the operating point
-------------------------------------

The detector load and the start-up pull-down were folded back into series stacks of 25 um devices, twenty-four and four, so that the generator can draw them. With both stacks on the schematic, pedestal_mc at tt (1.14 V, 0.6 V in, 40 seeds) lost the operating point in 2 runs, where gmin and source stepping failed and the supply-ramp transient stopped with the time step too small (``signoff sim`` on commit c82e53f). In the first of them, at seed 2, either stack alone, with the other block's single channel in place, reached its operating point by the ramp. With the buffer, bias and enable block extracted, the same 40 runs all took gmin stepping (``signoff sim`` on commit 6caf98a). The extracted netlist differs from the schematic by the wiring capacitance of every node, the stacks' inner nodes among them, and which difference decides these runs was not isolated. With the bias's stack capacitors added later (Pull-down stack swinging on wake, once extracted), the operating-points record (doc/records/operating_points.rst, ``make operating-points`` on commit a694fc4) shows every whole-circuit bench finding its operating point at the three corners and the twelve crossings with the blocks extracted.

Drawing buffer, bias and enable
-------------------------------

Magic writes rppd without its implant block (EXTBlock, 111/0), so the first LVS of the buffer and bias found no resistor and left their nets split. Each resistor now gets a cell of that layer alone, written as GDS and read back read-only (layout/common.tcl, extblock_cell), which keeps the layer in the block's GDS.

The buffer's n-well reached 0.6 um past the thick-oxide well ties above and below the PMOS rows, against the 0.62 um of rule NW.e1, and is now 0.9 um. Its two power-down devices share a row, and their metal1 straps stopped at a height taken from the wider one, below the diffusion of the 1 um device, whose source and drain were then open in LVS. The straps now end inside every device's diffusion in the row.

In the enable block the capacitor's via stacks were centred half a grid step off the 0.01 um grid, so each 0.2 um cut snapped to 0.195 um, and Magic wrote no Via3 or Via4 cut. LVS found both plates floating. The stacks are now centred on the grid. A metal1 drop that joined an NMOS gate pad to a PMOS gate pad stopped at the PMOS pad's centre line and left a notch, a sliver and an undersized pad (M1.a, M1.b, M1.d), and now runs over the full height of each pad.

Pull-down stack swinging on wake, once extracted
------------------------------------------------

With the buffer, bias and enable block extracted, the powerdown bench stopped at tt with 0.2 V in, 72.08 us into the run, with the time step too small (``signoff run`` on commit 6caf98a). That is 80 ns after en rises in the last of its short blocks. A run of the same deck that kept the bias's nodes showed kick rising by 3 V in about 30 ns as the beta-multiplier restarted, and the inner node pull3 of the start-up pull-down, between kick and the next 25 um device, falling to -7.9 V, the swing of the model's charge partition already seen on the 50 um stack (Bias start-up stack swinging on wake). The extracted inner node carries only its junction and a few fF of wiring. A 20 fF cap_cmim on each of the three inner nodes, in the schematic and drawn over the stack, keeps pull3 above 0.98 V in the same run, and the powerdown bench then runs at the three corners and both levels (``signoff sim`` on commit 633d645). Where earlier a capacitor on the stack had cost the planted kick-switch fault its operating point, that fault's bench now ends its search with a supply ramp, and the fault is caught at every corner (96.7 uA at ff_hot).

Singular matrix at a resistor's middle node
-------------------------------------------

The buffer's leveller was first drawn as two 30 um rppd segments in series, folded so that both ends sit at the top. The model bench's leakage deck then reported a singular matrix at the node between the two segments at tt and ff_hot, and the bench, which fails on that warning, gave no SFDR or pedestal figure (``signoff run`` on commit 6caf98a). The node is joined to nothing but the two resistor ends. With the extracted netlist edited to one 60 um resistor, the deck ran without the warning. The leveller is now one straight resistor, and the buffer grew from 104 to 117 um in height.

Hold operating point of the AC decks at sf and -40 C
----------------------------------------------------

The operating-points check on commit 633d645 found every bench's operating point at the three corners and the twelve crossings except the noise and psrr decks at sf at -40 C (both vdda), where the operating point in hold failed in gmin stepping, source stepping and ngspice's own transient fallback, naming node load9 of the detector's stack. Along a stack whose gates are all at vss, the devices near absent see their source near absent and a raised threshold, so they conduct far less than those near vdda, which leaves their inner nodes poorly defined at DC. The single channel that the stack replaces had no such nodes, and these decks had converged at every crossing. Both decks, and the loop deck, whose operating point at fs at -40 C had come from ngspice's own transient fallback, now source benches/ramp_op.ctl before their first operating point and after each reset, as the transient decks do. With that order the hold operating point of the noise deck at sf at -40 C is found by gmin stepping, and the noise is 75.4 uVrms there. At the three corners the noise figures equal those of ``make check`` on commit 633d645 within 0.002 uVrms, the psrr transfers at 1 MHz in hold those of commit 23d804e within 0.02 dB, and the loop's phase margins those of ``make check`` to the printed digit.

Drawing the clock generator
---------------------------

The first DRC of the clock generator found 51 Metal2 and Metal3 spacing errors. Where two diffusions of one net in a column, or a diffusion and the next column's gate drop, landed on one track 0.11 to 0.2 um apart, their separate via pads and the 0.3 um track left slots under the 0.21 um space rule. Pads closer than a track pitch are now joined on Metal2, and the tracks are drawn as tall as the pads (0.4 um). The n-tie strip also ended 0.23 um from the ends of its n-well, against 0.24 um (NW.e), and both tie strips now stop 0.5 um inside the block's edges.

Assembling the macro
--------------------

The first top cell lost the via that joins the buffer's negative input to its output spine, and LVS reported vout missing the gate of an input device. The buffer's pins lie half a grid step off the 0.01 um grid (its inn bus ends at -3.025 um), so the via centred on them was off that grid, and Magic reported no room for a cut and wrote none, the trap already met in the enable block's capacitor stacks. layout/quellis_th.tcl now rounds every point it takes from a block onto the 0.01 um grid. The same first run found the taps of the enable block's on and off outputs 0.05 um from its lowest gate track on Metal3 (M3.b) and the Metal4 hop of off 0.2 um from the vss strap (M4.b). The taps now sit 1.2 um lower on the outputs' Metal2, below the tracks, and the hop is made inside the buffer's outline.

Hold operating point of the noise deck at ss_cold
-------------------------------------------------

With the clock generator drawn and the benches' kit inverter simulated from the kit's layout, the noise deck's operating point in hold at ss_cold was no longer found by gmin stepping but by the supply ramp, and the sign-off noted it. That operating point held the floating hold node and vout at 0.040 V with the input at 0.6 V, drew 106 uA from vdda against 90 uA, and gave 62.1 uVrms against 72.3 uVrms (CI of a fresh clone on commit 6e1b7cb, and a copy of the deck that prints these nodes). In hold the node's DC value is set by leakage alone, and at ss_cold that balance has a second solution near vss, which a ramp from zero with the switch held off reaches. The same deck on commit b15e902 found hold at 0.550 V by gmin stepping. The noise and psrr decks now start the search at the sampled value with a nodeset on the hold node (0.6 V), and at ss_cold gmin stepping then finds hold at 0.535 V and 72.3 uVrms, while tt and ff_hot give their earlier figures (85.5 and 99.3 uVrms) and the psrr figures at ss_cold equal those of the datasheet (``signoff sim`` of both benches).
