Design review
=============

The plan was reviewed before design by reading and hand arithmetic, and a second reading of the plan added two cases. The first circuit was then reviewed on its netlists and simulations, which added rows 13 to 17, the plan for power-down and the whole macro was reviewed on the landed netlists, which added rows 18 to 23, the power-down landing was run at the kit's skew corners and the plan for the clock gate read, which added rows 24 to 30, and the clock-gate landing was run and the plan for drawing the macro read, which added rows 31 to 37. Each row below is a fault shown with a concrete failing case, the fix taken into the design, and the run or row that covers it. Status says what has been run on the first-cut transistors, and "coming with its part" marks a check whose part is not built yet.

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
     - sfdr row of the model; the model bench prints the tracking network's spur alone (sfdr_tracking_db) beside the whole model's
     - run. The tracking network gives all but 0.03 dB of the model's spur at every corner, so pedestal shape, droop and buffer stay well inside their shares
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
     - The layout places vss-tied TopMetal1 between every hold plate row and vin plate row, and the coupled step is measured on its own (row 16).
     - feedthrough row on the extracted core, against the switch's own floor in the feedthrough floor record
     - run extracted. The whole core couples 1.42 mV at ff_hot against 1.44 mV for the switch alone, so the plates add nothing measurable
   * - 12
     - A next stage that opens its sampling switch on clk's rising edge, or a few ns after it, captures the charge sharing of C_in and C_H when the main switch closes, an error of tens of mV.
     - risks function in the converter
     - vout is valid only until clk rises. The next stage's sampling switch must be fully open before that edge at every corner.
     - function bench prints the output step in the 5 ns after clk rises
     - run on the schematic; stated in the README's phase timing
   * - 13
     - The first switch screen scaled single 10 um fingers per um, but near threshold a 1.25 um lv NMOS finger conducts about 40 % less per um at ss_cold. The first-cut gate peaked at 1415 Ohm at 0.55 V against the 940 Ohm predicted.
     - risks sfdr
     - The screen measures every candidate gate as the tgate block writes it, with its dummies, and takes the tracking spur from a sampled spectrum.
     - make screen (switch screen record)
     - run
   * - 14
     - The tracking spur and the droop trade at a nearly fixed product, because the dummies' gate tunnelling grows with the gate area that closes the dead zone, so no gate reaches 62 dB at ss_cold within the droop row.
     - sfdr out of reach at ss_cold
     - The droop row keeps its margin and the switch takes the best tracking spur left. With C_H scaled to 0.45 mV of droop, every NMOS option at its best PMOS option lies between -56.0 and -58.1 dBc at ss_cold, which is the analysis of the SFDR row.
     - switch screen record; droop row on the extracted core; sfdr row and its three recorded attempts (doc/records/attempts)
     - screen run; droop met extracted; sfdr pending at ss_cold, with the attempts recorded
   * - 15
     - A rule script of the project's own for LU.b and the wide-line spacing rules would repeat rules that the kit's DRC deck already holds.
     - minor
     - No own script. The sign-off's DRC runs the kit's deck on the drawn core.
     - drc of the sampler configuration
     - run, no violation
   * - 16
     - The droop bench moved the input after its baseline, so the switch's own source to drain coupling, which no shield can reach, counted as droop on the extracted core.
     - blocks droop
     - The input steps 5 ns into hold, after the dummies close. Droop is read from 470 ns, once the input has settled through 1 kOhm into C_in, to the end of hold and scaled to 600 ns. The coupled step is printed as feedthrough_mv and has its own row at the switch's floor plus 0.5 mV.
     - droop and feedthrough rows on the extracted core; feedthrough floor record (make feedthrough-floor)
     - run extracted
   * - 17
     - A planted switch fault aimed at the SFDR row catches nothing while that row already fails at ss_cold.
     - blocks the model fault
     - The switch fault is aimed at the project's row sfdr_typical_fast, the model's SFDR at tt and ff_hot, where the design meets 62 dB. The fault leaves every second main PMOS finger out of the layout, which takes the model to 57.8 dB at tt.
     - fault sampler_p_main_finger_left_out of the quellis configuration
     - run
   * - 18
     - The clock generator is transistor logic that acts in every run, and no planted fault covered it.
     - minor
     - A planted slip in its cross-coupling: the track side's NOR takes the hold side's output directly instead of its delayed copy, so the gap at the start of track collapses.
     - fault nonoverlap_nor_undelayed of the quellis configuration, on the nonoverlap_min row
     - run
   * - 19
     - With vdda up and vdd not yet up, en and its complement are both low, both pull-downs of the level shifter are off, and the cross-coupled pair settles by mismatch and leakage. A die that settles on draws about 95 uA from vdda.
     - risks pd_current at power-up
     - A vdd-present detector in the enable block, an sg13_hv NMOS gated by vdd against a long PMOS load, forces off high until vdd is up. Its load current is counted in the power-down current.
     - vdda_only_current row on the startup bench at both ramps; off-state record over 20 mismatch seeds at tt and ff_hot (doc/records/off_state_seeds.rst)
     - run
   * - 20
     - Holding the start-up device off with its gate at vdda would put the weak pull-down stack in the wake path, 2.2 to 2.5 us at ss_cold against 2 us.
     - risks wake_time
     - In power-down kick is pulled to vss and the start-up device's source is opened by a series sg13_hv PMOS gated by off, so the start-up device conducts as soon as off falls and the stack carries no current.
     - wake_time row on the powerdown bench
     - run
   * - 21
     - en rising during hold wakes the buffer's input pair with the hold node floating, and its gate overlap moves the held value by several mV, so a model that is valid after the wake time alone reports that sample as good.
     - minor
     - The first valid sample is the one whose track began after the wake time. The model's output stays unknown until that track has ended, and the datasheet states the rule.
     - en_hold_shift_mv printed by the powerdown bench; model case model_case_wake_hold
     - run
   * - 22
     - The top cell's schematic holds the inter-block wire-load estimates, plain capacitors that a drawn macro has no device for, so its LVS would fail.
     - blocks the macro's row
     - blocks/quellis_th.spice holds the five block instances alone and is the macro's LVS schematic. The estimates live in benches/quellis_th_wired.spice, a copy of the same instances with the four capacitors, which every whole-circuit bench includes and which the sign-off drops where the macro itself is the cell. A case of ``make check`` (tests/wired.tcl) fails when the two copies' instances differ.
     - LVS of signoff/quellis_macro.toml; tests/wired.tcl
     - run
   * - 23
     - A loop bandwidth cut can't bring the output noise to 105 uV within the settling and power rows, because the Miller zero resistor and the output device act on the output node.
     - risks settling and power
     - A 2 pF cap_cmim on the output node, fourteen output source units in place of ten to keep the rising slew at ss_cold, and the zero resistor halved. The Miller capacitor and the tail stay as they were, because raising them slowed the rising output further (design failures, Output node reworked for noise margin).
     - noise_margin stretch row (105 uV) and the settling, phase_margin and power rows; the noise bench prints the largest contributions by device
     - run
   * - 24
     - With the clock running at 1 MHz and en low, the clock generator and the switch drivers keep charging about 0.8 pF from vdd every period, 1.02 uA at tt and 1.33 uA at ff_hot against 1 uA. The bench had read pd_current with the clock stopped alone.
     - blocks pd_current with the clock running
     - The generator's clock is clk or the complement of en, taken at its input by both halves, so with en low the sampler tracks in every clock state and nothing behind the gate switches. pd_current is the worst of clk held high, held low and running, after en falls in track and in hold.
     - pd_current row on the powerdown bench; planted fault nonoverlap_gate_en_tied_high (pd_current, 1.32 uA at ff_hot on commit aa43450)
     - run
   * - 25
     - At the fs corner at -40 C and 27 C the whole-circuit decks find no operating point, every node NaN, so no row is judged there.
     - blocks every row at the skew corners
     - The cause was found in each of ngspice's four methods (design failures, No operating point at the fs corners). The two 50 um PMOS stacks became one long channel each, with no inner node. On commit 79b2195 every bench found its operating point at every crossing but 3 of 240 mismatch runs. After the delay chains were widened, some fs runs lost it again (design failures, Operating points at the fs crossings after the wider chains). Each transient deck now ends the search with a 5 us transient in which every source ramps up from zero, after Newton's method, gmin and source stepping; with the ramp alone the benches at fs give the same figures (design failures, Operating points from a supply ramp).
     - the crossings record (doc/records/crossings.rst) on commit 338d37c: every bench found its operating point at the twelve crossings, the 1440 mismatch runs of pedestal_mc among them
     - run
   * - 26
     - A latch on en for the clock would have no defined state where a deck takes its operating point with clk low, and could put the leakage deck in track and the noise hold run in the wrong phase.
     - blocks the model rows and the noise figure if a latch were used
     - The gate is combinational. Every DC or AC deck that holds clk low prints p1 and p2 and fails its figure unless the sampler is in the state it measures.
     - noise, psrr and model benches (hold_p1_v, hold_p2_v and the track pair); phase_state cases in tests/model_measure.tcl
     - run
   * - 27
     - The evidence asked for a bench option can't come from a DC, AC or noise deck, which has no transient figure to set beside a supply ramp.
     - risks the noise and model rows at the skew crossings
     - For such a deck the evidence is its operating-point voltages within a few mV of the end of a supply-ramp transient that then sets clk and en as the deck does. No bench option has been taken in those decks. The model bench's DC and AC decks are seeded from a supply ramp of their own and fail unless their operating point agrees with its end within 5 mV, which is that evidence in every run. The transient decks' one option, ngspice's optran line, sets the order of its methods with a supply ramp last, and the ramp alone gives the same figures at the fs crossings, which is that option's evidence (design failures, Operating points from a supply ramp).
     - the crossings record; the ramp comparisons in design failures, No operating point at the fs corners and Operating points from a supply ramp
     - run
   * - 28
     - A latch on en for the clock alone would keep a hold whose output the enable block has already pulled to vss.
     - minor
     - No latch. en acts at once, so en must fall after the converter's last sample. en rising in hold starts a hold, and the first valid sample is the one whose track began after the wake time. The datasheet states both.
     - first_valid_mv on the powerdown bench; model cases model_case_gate_fall_hold and model_case_gate_rise_hold
     - run
   * - 29
     - With the gate, the landed powerdown sequence would read gated track as hold, and its en pulse inside one clk-low phase would never reach the sampler.
     - minor
     - en falls once in track and once in hold, each read at least 2 us later with clk held high, held low and running. en rises in track, in hold and 2 to 4 ns from clk edges with the clock running, and the least non-overlap over every edge is printed.
     - pd_current and en_nonoverlap rows on the powerdown bench
     - run
   * - 30
     - The skew crossings paired the supplies in one direction only, and the level shifter's worst case is sf at -40 C with 1.14 V and vdda at 3.6 V.
     - minor
     - sf and fs at -40 C with 1.14 V and vdda at 3.0 and 3.6 V, at 85 C with 1.26 V and 3.6 V, and fs at 27 C, seven skew crossings and twelve in all.
     - the crossings record
     - run
   * - 31
     - A planted fault that patches the SPICE of a drawn block catches nothing, because every bench simulates the block's extracted netlist, built from the unchanged layout. The start-up fault left startup_current near 3.8 uA at ss_cold once bias had its layout key.
     - blocks CI
     - A fault in a drawn block is the same slip planted in its Magic Tcl script, with build = "make layout". The two bias faults are slips in layout/bias.tcl (the start-up device's source strapped to vss, the start-up switch's gate strapped to the on bus). The clock generator's two faults moved into layout/nonoverlap.tcl in the change that drew it.
     - faults check of signoff/quellis.toml (startup_current, pd_running_current, nonoverlap_min) and of signoff/bias.toml (bias_startup_current)
     - run
   * - 32
     - CI would pass its time once every block is extracted. The two faults aimed at pd_current reran the 76 us powerdown bench at six points each, and the configurations ran one after another.
     - blocks the CI budget
     - The power-down faults aim at the pd_running_current row, on a 5 us bench with en falling once and the clock running. ``make check`` runs the cases and every configuration side by side, one make target each, and sums up every exit status and time.
     - CI time of each configuration, given in the README
     - run
   * - 33
     - Magic's cap_cmim generator draws a side of 30 um at most, and the Miller and output capacitors were single 44.7 and 36.4 um devices. The detector load and the start-up pull-down were single channels 600 and 100 um long.
     - blocks LVS of buffer, bias and enable
     - Both capacitors are one array of ten 18.2 um units (six Miller, four output), and both channels are series stacks of 25 um devices (twenty-four and four), written so in the schematic. The stacks' operating points are shown at the three corners and the twelve crossings.
     - LVS of signoff/buffer.toml, bias.toml and enable.toml; the operating-points record (doc/records/operating_points.rst)
     - run
   * - 34
     - End dummies of the buffer's input pair that share the tail diffusion with their gate at vdda have two nets, so LVS keeps them and finds no partner in the schematic.
     - blocks the buffer's LVS
     - Each end dummy is on its own diffusion with gate, source and drain on vdda, which LVS drops. The dummies at the ends of the current-source row are drawn the same way.
     - LVS of signoff/buffer.toml
     - run
   * - 35
     - Generated cells with plain names (cunit, pfinger) collide when the top cell reads several blocks' layouts, and Magic keeps the later cell for both.
     - blocks the macro's LVS
     - Every generated cell is named with its block's name first (sampler_cunit, buffer_cunit, bias_nunit, enable_stack_unit). Magic only warns when a GDS read replaces a loaded cell, so layout/quellis_th.tcl reads the structure names of each block's GDS first and stops on any name already loaded.
     - the layout scripts; the top cell's LVS (signoff/quellis_macro.toml)
     - run
   * - 36
     - The function row mostly measures feedthrough: each level moves 300 ns into the hold of the sample before, so the errors follow the next step, up to 1.87 mV at ff_hot. A converter whose multiplexer changes channel during the conversion sees the same.
     - minor
     - The datasheet's converter interface gives the feedthrough ratio and asks that the multiplexer switch at the start of track, and the README says what the function error is made of.
     - droop bench (feedthrough_mv) and function bench (err_mv)
     - run
   * - 37
     - A rising 0.8 V step in track overshoots by up to a quarter of its size, while the output slews on the source units' current alone.
     - minor
     - No change to the circuit, which meets its settling row. The datasheet shows the step response at the three corners with its overshoot and time into 0.5 mV.
     - settle bench (overshoot_rise_mv, settle_rise_ns), step-response plot
     - run
