Design review
=============

The plan was reviewed before design by reading and hand arithmetic, and a second reading of the plan added two cases. Each row below is a fault shown with a concrete failing case, the fix taken into the design, and the run or row that covers it. Status says what has been run on the first-cut transistors, and "coming with its part" marks a check whose part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Half-width dummies under-cancel at ff_hot with the input at 0.2 or 1.0 V, because the 1 kOhm source leaves only tens of fF on the input node and about 85 % of the channel charge lands on the hold capacitor. Residue of several mV.
     - blocks pedestal
     - C_in, a cap_cmim on the input side equal to C_H, in matched unit cells inside the core, so the charge splits evenly by symmetry. Dummy ratio stays 0.5.
     - pedestal row; record of the ff_hot pedestal with and without C_in (doc/records/pedestal_c_in.rst)
     - run on the schematic
   * - 2
     - The on N dummy tunnels gate current into the hold node for the whole hold at ff_hot, hold at 0.2 V and input at 1.0 V, which the droop budget left out.
     - blocks droop
     - Gate current counted. The switch screen measures it per um2, and W, L and C_H are chosen with it.
     - switch screen record; droop row at both switch supplies
     - screen run; droop run on the schematic
   * - 3
     - At ff_hot and 1.14 V the main PMOS is held off by only 0.14 V, so droop is worst at the low switch supply, which no corner ran.
     - blocks droop
     - The droop row runs at vdd 1.14 and 1.26 V at every corner.
     - droop row
     - run on the schematic
   * - 4
     - A pedestal that changes sign over the input range makes one seed's worst value bimodal, so the three-sigma figure fails although each level is good.
     - blocks pedestal_3sigma
     - The statistic is taken at 0.2, 0.6 and 1.0 V apart (pedestal_mc at vlevel).
     - pedestal_3sigma row
     - run on the schematic
   * - 5
     - The SFDR budget did not add up to 62 dB once spurs of one harmonic are added as amplitudes and the droop's share is counted.
     - risks sfdr
     - Budget re-allocated. The model reads each sample at the end of hold.
     - sfdr row of the model
     - coming with the model
   * - 6
     - At ss_cold and 1.14 V both switch devices may sit below threshold near mid-rail, and hand estimates of the width needed differ by ten times.
     - risks sfdr, function, droop
     - A switch screen over L from 0.13 to 0.5 um decides W, L and C_H.
     - make screen (doc/records/switch_screen.rst)
     - run
   * - 7
     - The buffer's output device leaves saturation at 0.2 V out at ff_hot, where the beta-multiplier's overdrives are largest, and the open-loop gain collapses.
     - risks phase_margin, function, sfdr
     - Second stage sized at ff_hot for 0.2 V out.
     - loop bench prints a0_db at each output level; function row at every corner
     - run on the schematic
   * - 8
     - The kit's length mismatch is drawn once an instance, so a switch drawn as one instance gives a pedestal sigma near the budget.
     - risks pedestal_3sigma
     - Main devices and dummies are repeated identical instances, one per finger group.
     - pedestal_3sigma row
     - run on the schematic
   * - 9
     - The hold-mode noise run with the input at 0.2 V counts kT/C a second time through the off switch's conductance.
     - minor
     - The hold .noise runs with the input at 0.6 V.
     - noise bench
     - run on the schematic
   * - 10
     - An input present before vdd forward-biases the switch PMOS drains into their unpowered n-well.
     - minor
     - The power-up order is stated: vdd first, the input below vdd + 0.3 V.
     - startup bench, third case, prints the current into vdd while it is off
     - run on the schematic
   * - 11
     - With C_in and C_H interleaved, their top plates face each other. A few fF between vin and the floating hold node move the held value by more than the droop limit when the input moves during hold, and a droop baseline taken after the input moved would hide it.
     - risks droop, function
     - The droop bench moves the input 20 ns into each hold, after its 10 ns baseline, so the coupled step counts. The layout must shield the hold plates from vin with vss-tied metal.
     - droop row (schematic now, extracted core later)
     - bench run on the schematic; shield coming with the layout
   * - 12
     - A next stage that opens its sampling switch on clk's rising edge, or a few ns after it, captures the charge sharing of C_in and C_H when the main switch closes, an error of tens of mV.
     - risks function in the converter
     - vout is valid only until clk rises. The next stage's sampling switch must be fully open before that edge at every corner.
     - function bench prints the output step in the 5 ns after clk rises
     - run on the schematic; stated in the README's phase timing
