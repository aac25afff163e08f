# Quellis

Quellis is a buffered track-and-hold for the input of a microcontroller's 10-bit, 1 MS/s SAR ADC on IHP SG13G2. A dummy-compensated CMOS transmission gate on sg13_lv devices samples the input onto a cap_cmim hold capacitor C_H. A matched cap_cmim C_in on the input side of the gate makes the switch's channel charge split evenly, so the half-width dummies cancel it whatever the edge rate. A two-stage Miller op-amp on sg13_hv devices, in unity gain from the 3.3 V supply, drives the converter's 1 pF sampling capacitor. A non-overlapping clock generator turns the converter's sample clock into the switch and dummy phases, and a beta-multiplier biases the buffer. An enable pin (en) shifts a power-down request into the 3.3 V domain, so that the IP draws only leakage while the converter is idle. The pedestal is untrimmed. Every block is drawn and signed off from its extracted layout, every whole-circuit bench simulates them extracted, and the blocks are assembled into the hard macro quellis_th, with its pins on the edge and a LEF abstract.

## Block diagram

```
               vdd 1.2 V                                                 vdda 3.3 V
                  |                                                           |
en  ->[enable]-- on, off (vdda) -------------------------------------+---->[bias]-vbp-+
                                                                     |                |
clk ->[nonoverlap]-p1,p2->+---------------- sampler ----------------+|off             |
                          |  [clkdrv]-ph1 ph1b ph2 ph2b-+            ||                |
vin --------------------------------------------[tgate]-+-- hold ----+-->[buffer +]----+-> vout -> 1 pF
                          |                             |            |    (- tied to vout)
                          |            [chold: C_in | C_H]           |
                          +------------------------------------------+
```

| Block | File | Devices | Ports |
|---|---|---|---|
| nonoverlap | blocks/nonoverlap.spice | sg13_lv | clk en p1 p2 vdd vss |
| clkdrv | blocks/clkdrv.spice | sg13_lv | p1 p2 ph1 ph1b ph2 ph2b vdd vss |
| tgate | blocks/tgate.spice | sg13_lv | vin hold ph1 ph1b ph2 ph2b vdd vss |
| chold | blocks/chold.spice | cap_cmim | vin hold vss |
| sampler | blocks/sampler.spice | the three above | vin hold p1 p2 vdd vss |
| enable | blocks/enable.spice | sg13_lv, sg13_hv, cap_cmim | en on off vdd vdda vss |
| buffer | blocks/buffer.spice | sg13_hv, cap_cmim, rppd | inp inn out vbp off vdda vss |
| bias | blocks/bias.spice | sg13_hv, rppd | vbp on off vdda vss |
| quellis_th | blocks/quellis_th.spice | the blocks | vin clk en vout vdd vdda vss |

blocks/quellis_th.spice is the macro's schematic, against which its LVS runs, and holds the five block instances alone. The whole-circuit benches include benches/quellis_th_wired.spice instead, the same instances with estimates of the inter-block wires (20 fF on vout and vbp, 10 fF on p1 and p2), because there every block is a leaf cell. The macro's own configuration simulates its drawn wires.

## Switch and hold capacitor

The switch is two 10 um main NMOS fingers and twenty-four 4.5 um main PMOS fingers at L = 0.25 um, written as repeated single-finger instances, with one NMOS and twelve PMOS dummy fingers of the same size on the hold side, so each dummy is exactly half its main device. C_H and C_in are 34 cap_cmim cells of 12.8 um square each, 8.43 pF a side at typical.

The size comes from the switch screen (doc/records/switch_screen.rst, made by `make screen`), which builds 110 candidate gates as the tgate block writes them, with NMOS fingers of 1.25 to 20 um and PMOS fingers of 2.25 and 4.5 um. It measures each gate's on-resistance against the input at ss_cold and tt, and its hold-node leakage at ff_hot in the four cases of hold and input at the two ends of the range and both switch supplies. C_H is then scaled so that the worst leakage gives 0.45 mV of droop over 600 ns, and the tracking spur is read from the spectrum of the held samples of a 497 kHz, 0.8 Vpp tone. The leakage is mostly the dummies' gate tunnelling, which grows with the gate area that closes the mid-rail dead zone, so the product of the on-resistance peak and the droop is nearly fixed. With C_H scaled exactly, every NMOS option at its best PMOS option lies between -56.0 and -58.1 dBc at ss_cold, so the specification's SFDR row (62 dB) is out of reach at ss_cold by about 4 to 6 dB, while tt and ff_hot meet it. The chosen gate has the best tracking spur among the gates whose input network settles a 0.8 V step within 150 ns at ss_cold, and of those the least feedthrough.

| Figure of the chosen switch (screen estimate) | ss_cold | tt | ff_hot |
|---|---|---|---|
| R_on peak | 260 Ohm at 0.58 V | 113 Ohm at 0.57 V | 82 Ohm at 0.47 V |
| R_on least | 47 Ohm | 49 Ohm | 47 Ohm |
| Tracking spur, 1024 points | -55.9 dBc (H3) | -66.6 dBc (H3) | -76.5 dBc (H2) |
| Worst hold leakage | | | 5.67 nA (hold 0.2 V, vdd 1.26 V) |

The first-cut switch (four 1.25 um NMOS and eight 4.5 um PMOS fingers, 1.98 pF) peaked at 1415 Ohm at ss_cold on the same screen and gave -54.7 dBc.

The switch couples the input into the floating hold node through its own source and drain straps, which face each other across every finger. The droop bench steps the input by 0.8 V 5 ns into hold and prints the coupled step as feedthrough_mv. On the extracted core it is 1.42 mV at ff_hot (-55.0 dB), 1.29 mV at tt (-55.9 dB) and 1.17 mV at ss_cold (-56.7 dB). The switch drawn alone gives 1.44 mV at ff_hot (doc/records/feedthrough_floor.rst, made by `make feedthrough-floor`), so the capacitor plates and wiring add nothing measurable. The project's own row feedthrough holds the figure to that floor plus 0.5 mV (1.94 mV). Note that an input that moves during hold moves the held value by this ratio.

## Layout

Every block is drawn by a Magic Tcl script of its own, which places the kit's device generators and wires them. The procedures that the scripts share (rectangles, vias, ties, labelled pins, a generator call, the netlist reader and the rppd implant-block cell) are in layout/common.tcl. `make layout` builds every block into build/layout/. Each script reads its device sizes from the block's netlist, so a resize is made in the schematic alone, and stops where the netlist no longer fits its floorplan. Every cell that a script generates is named with its block's name first (sampler_cunit, buffer_cunit, bias_nunit), so that a top cell can read every block without one cell overwriting another. Each block has a configuration of its own, in which the sign-off runs DRC, LVS and extraction and simulates the extracted block on a bench of its own. signoff/quellis.toml gives every block its layout key, so every whole-circuit bench simulates them extracted, and the benches' clock source, the kit's sg13g2_inv_1, is simulated from the kit's own layout.

| Block | Script | Size | Area (LVS figure) | Own row, bench |
|---|---|---|---|---|
| sampler | layout/sampler.tcl | 313 by 65 um | 20,238 um2 | core_pedestal (specification), core |
| buffer | layout/buffer.tcl | 108 by 117 um | 12,566 um2 | buffer_phase_margin, loop |
| bias | layout/bias.tcl | 63 by 28 um | 1,789 um2 | bias_startup_current, bias_startup |
| enable | layout/enable.tcl | 60 by 30 um | 1,791 um2 | enable_off_state, enable_off |
| nonoverlap | layout/nonoverlap.tcl | 45 by 12.5 um | 561 um2 | nonoverlap_gap, nonoverlap_gap |

The switch fingers of the sampler lie in two rows, NMOS and PMOS, each in one orientation, with every dummy between two main fingers (main, dummy, main) so that main and dummy share a centroid. Source and drain straps are on Metal1 over the fingers, and vin and hold leave at the finger ends, with hold on Metal2 buses beside the rows. The 68 capacitor cells form four rows of 17 in the order vin, hold, hold, vin, a common centroid for both sides, with vss-tied TopMetal1 between every hold row and vin row. The script takes the finger and capacitor counts and sizes from blocks/tgate.spice and blocks/chold.spice, and the clock drivers from blocks/clkdrv.spice, and stops unless the main fingers are even in number with exactly half as many dummies. It also writes the switch alone into build/layout/tgate.gds.

![sampler core](doc/sampler_layout.png)

The buffer's input pair is one row of eight 18 um fingers in the order A B B A A B B A, a common centroid around a shared tail, with an end dummy on its own diffusion at each side. Each end dummy has its gate, source and drain on vdda, so LVS drops it. The mirror's six 10 um fingers are interdigitated (D O O D D O). The eight tail and fourteen output-source units form one row of 10/2 um fingers, with a dummy of the same kind at each end. The Miller and output capacitors are one 2 by 5 array of 18.2 um cap_cmim units, six on the Miller side and four on the output, because the generator draws a side of 30 um at most. The zero resistor sits beside the array, so nz is a few um of wire, and n1 is one Metal3 line from the input pair's drains to the output device's gates. The leveller is one straight 60 um rppd.

![buffer](doc/buffer_layout.png)

The bias's 1 to 4 NMOS pair is one row, dummy B B A B B dummy, with xn1 (A) in the middle, every unit the same cell in one orientation. The 85-square degeneration rppd is five 17 um segments side by side, joined in series, which LVS merges into the schematic's one resistor. The two mirror units sit side by side with the start-up sense unit. The start-up pull-down is four 25 um devices in series, one above the other, with a 20 fF cap_cmim over the stack on each inner node (design failures, Series stacks and the operating point).

![bias](doc/bias_layout.png)

The enable block's cross-coupled loads are one cell placed twice, side by side in one orientation, and so are its two pull-downs, and both halves are wired by the same loop. The twenty-four devices of the vdd detector's load stand side by side in one row in an n-well of their own on vdda, and the en inverter keeps its own n-well on vdd, apart from the 3.3 V wells.

![enable](doc/enable_layout.png)

The clock generator is one row of twenty columns, NMOS below a channel of six Metal3 tracks and PMOS above it. The clock gate (the en inverter and the NOR that forms clkb) takes the three westmost columns, beside the clk and en pins, and the two delay chains follow in eight consecutive columns of the same four cells, in one orientation and at one pitch, with the same wiring. The script reads the delay stages from the nonoverlap_delay subcircuit and flattens them. With the block extracted the whole circuit's gap is 0.2 to 0.3 ns longer than with its schematic (2.03 against 1.79 ns at tt on the phases bench), and extraction gives the block 65 fF of wiring in all. The nonoverlap_max row (3 ns) still holds it.

![clock generator](doc/nonoverlap_layout.png)

Magic writes rppd without its implant block (EXTBlock, 111/0), without which LVS finds no resistor. Each script that draws an rppd places a cell of that layer alone over it, written as GDS and read back read-only (extblock_cell in layout/common.tcl).

The kit's LU.b and wide-line spacing rules are judged by the sign-off's DRC, which runs the kit's deck with them. No second check of them is written, because the project writes none of the checks that `signoff` makes. The extracted core keeps all 13 dummy fingers (`make dummies`, which counts the devices with both source and drain on hold). LVS also reports a missing dummy finger, by the merged width of the dummies, as the two layout faults show.

### The macro

layout/quellis_th.tcl assembles the top cell quellis_th from the five blocks' GDS files, read read-only so that each block is written out exactly as its own configuration signed it off. Magic only warns when a GDS read replaces a cell that is already loaded, so the script reads the structure names of each file first and stops on a name that is already there. The sampler lies along the bottom with its capacitor array to the east. The buffer is turned by 180 degrees above the sampler's switch, so that the tap of its positive input lies straight over the sampler's hold pin and hold is one vertical Metal4 run of 67.5 um, about 54 um east of the phase pins at the sampler's west edge. The clock generator sits west of the sampler with its p1 and p2 level with the sampler's, so the phases are two straight Metal3 wires across a 3 um gap. The bias and the enable block form a column east of the buffer. vbp is one straight Metal2 wire along the buffer's vbp bus, on and off run down the column on Metal4, and en runs on Metal3 through the channel between the sampler and the buffer to the clock generator and the enable block.

Three rings run around the macro, vdd inside, then vdda, then vss at the edge, each 2 um wide, with their horizontal sides on Metal3 and their vertical sides on Metal4. Each block's supply pin reaches its ring by a straight strap on the layer that crosses the other rings, and the bias and enable block take vss and vdda from two Metal4 straps beside the buffer. The macro is 387.5 by 210.1 um, 81,427 um2 (the sign-off's LVS figure), against 36,945 um2 of blocks. The sampler's 313 um capacitor array sets its width, and the area above the array east of the bias and enable column is empty. Magic writes the LEF abstract (`lef write -hide`, build/layout/quellis_th.lef), with the pins below and every other shape as obstruction.

| Pin | Layer | Side | Centre from the corner | Width |
|---|---|---|---|---|
| vin | Metal4 | south | 89.91 um from the west | 0.4 um |
| vss | Metal3 | south | the outer ring, along the whole side | 2 um deep |
| clk | Metal3 | west | 43.25 um from the south | 0.3 um |
| vdd | Metal3 | west | 67.95 um from the south | 0.6 um |
| en | Metal3 | west | 79.20 um from the south | 0.3 um |
| vout | Metal4 | north | 97.20 um from the west | 0.4 um |
| vdda | Metal4 | north | 154.15 um from the west | 1 um |

signoff/quellis_macro.toml signs the macro off: DRC, LVS against blocks/quellis_th.spice, the LEF against the layout, and function_tt on the whole macro extracted with its drawn wires.

![macro](doc/quellis_th_layout.png)

## Model

model/quellis_th.sv is a real-number SystemVerilog model of the whole track-and-hold. Its input is the signal source behind the 1 kOhm series resistance (vsource), its clock is clk, and its output is vout.

| Port | Type | Meaning |
|---|---|---|
| vsource | real input | the source voltage; the model carries the 1 kOhm source resistance, so the IP's vin pin is its internal C_in node |
| clk | logic input | high to track, low to hold, as the IP's clk |
| en | logic input | high for operation, as the IP's en |
| vout | real output | the held value through the buffer's static transfer; 0 V while en is low; NaN until the gated clock (clk or the complement of en) first rises, while en is unknown or clk is unknown with en high, and from en rising until the end of the first track that begins once the wake time has passed |

In track the model integrates the source into C_in, and R_on(v) between C_in and C_H. Each step of at most 5 ns is solved exactly for a source that moves in a straight line, with R_on, C_in and C_H taken at the mean node voltage expected at mid-step. The two capacitances are tables against input, because the on switch's channel charge moves with the input and is drawn through the source. As clk falls, the held value steps by the pedestal at that value. In hold, C_in keeps following the source, and the held value droops at the rate tabulated against held value and input and follows the moves of the C_in node by the feedthrough ratio. The input is taken as a straight line between its events where they are less than 20 ns apart, and as constant after a longer gap.

The model reads its parameters from quellis_th.params, one table a line (name, count, values), with one set for each corner. A missing, repeated, unknown or garbled parameter stops it with a fatal error. The wake time (wake_time_second) is one of them. The testbench model/quellis_th_tb.sv writes a coherent spectrum record (+mode=spectrum), the output step of each sampling edge (+mode=pedestal), the output around a reset (+mode=reset), or the output at given instants while en follows a given list of changes (+mode=wake). en is high from time zero in every mode but wake.

The model bench (model/bench.tcl, bench model of signoff/quellis.toml) runs at every corner on the netlists that the sign-off gives it, so the sampler core is its extracted layout.

| Run | Circuit and stimulus | Parameters taken |
|---|---|---|
| track | clk high, DC sweep 0.2 to 1.0 V in 10 mV steps with 1 mV across the gate; AC at 1 MHz with vin and hold moved together at 17 levels | R_on, buffer transfer, C_in and C_H against input |
| hold | clk low, DC over held value and input, 0.2 to 1.0 V in 0.2 V steps; AC at 1 MHz on hold | leakage into the held node, divided by its capacitance for the droop rate |
| edges | the whole circuit, five sampling edges at 0.2 to 1.0 V, the input stepping 5 ns into each hold | pedestal at the hold node, feedthrough ratio |
| fresh | the whole circuit, sampling edges at 0.3, 0.5, 0.7 and 0.9 V | the output step from 1 ns before each edge to 100 ns after it, set against the model's |
| wake | the whole circuit, en low for 3 us with clk held high and then rising, at 0.2 and 1.0 V | the wake time, the later of the two, measured as the powerdown bench measures it |

It then runs the model for a 1024-point record of a 509/1024 MHz (497 kHz) tone, 0.8 Vpp about 0.6 V, each sample read as the hold ends, and prints sfdr_db. It also prints sfdr64_db for 64 points of a 31/64 MHz tone, sfdr_tracking_db for the tracking network alone (no pedestal, droop or feedthrough, and a straight buffer), and ped_err_mv, the largest difference between the model's output step and the transistors' at the four fresh levels. It exits non-zero when a simulation, a parse or the model fails. The spectrum and worst-of code (model/measure.tcl) has its own known-answer cases (tests/model_measure.tcl), and so has the model (tests/model.tcl), both run by `make check`.

| Model bench figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| sfdr_db, 1024 points | 55.3 dB (H3) | 64.8 dB (H3) | 71.8 dB (H3) |
| sfdr_tracking_db, tracking network alone | 55.3 dB | 64.8 dB | 71.8 dB |
| sfdr64_db, 64 points | 55.6 dB | 65.0 dB | 72.0 dB |
| ped_err_mv | 0.009 mV | 0.011 mV | 0.013 mV |
| R_on peak | 260 Ohm at 0.58 V | 113 Ohm at 0.57 V | 82 Ohm at 0.47 V |
| swing of C_in plus C_H over the input | 0.21 pF | 0.21 pF | 0.23 pF |

These figures are from the model bench in the CI run of a fresh clone on commit fb126ce, with every block extracted. The tracking network sets the SFDR at every corner, and pedestal shape, droop, feedthrough and the buffer's transfer move it by 0.04 dB or less.

The model follows the transistors. The spectrum record (doc/records/spectrum.rst, made by `make spectrum`) runs a 64-sample coherent spectrum of the whole circuit on transistors, with the core extracted, at tt and ss_cold, and sets it beside the model's sfdr64_db. The transistors give 64.73 dB at tt and 55.48 dB at ss_cold, both third harmonics, within 0.30 dB and 0.06 dB of the model (65.03 dB and 55.54 dB for the same 64-point record), in the record's run on commit e40ce3d.

## Results

Each figure below is the worst over the corners, from the CI run of a fresh clone on commit fb126ce (`make check`, `signoff run` of every configuration side by side), with pedestal_mc over its 40 seeds a level and the model bench among them. Extracted means every block simulated from its extracted layout (Magic, capacitance only) with the estimates of the inter-block wires, and the benches' kit inverter from the kit's layout. Extracted macro means the top cell extracted whole, with its drawn wires. The column Before gives the same row from `make check` on commit 633d645, with the clock generator as its schematic.

| Row | Limit | Worst figure | Corner | Bench | Source | Before |
|---|---|---|---|---|---|---|
| function_tt, no mismatch (the buffer's untrimmed offset from mismatch comes on top) | 3 mV | 1.21 mV | tt | function | extracted | 1.21 mV |
| function_tt (macro configuration), no mismatch (the buffer's untrimmed offset from mismatch comes on top) | 3 mV | 1.21 mV | tt | function | extracted macro | new row |
| function, no mismatch (the buffer's untrimmed offset from mismatch comes on top) | 3 mV | 1.83 mV | ff_hot | function | extracted | 1.83 mV |
| pedestal | 1.5 mV | 0.108 mV | ff_hot | pedestal | extracted | 0.108 mV |
| core_pedestal (sampler configuration) | 1.5 mV | 0.114 mV | ff_hot | core | extracted core | 0.114 mV |
| pedestal_3sigma | +-3 mV | 0.165 mV | ff_hot, 0.2 V | pedestal_mc, 40 seeds a level | extracted | 0.166 mV |
| settling | 0.5 mV | 0.041 mV | ss_cold | settle | extracted | 0.041 mV |
| droop | 0.5 mV | 0.411 mV | ff_hot, vdd 1.26 V | droop | extracted | 0.411 mV |
| phase_margin | 55 deg | 68.3 deg | ff_hot | loop | extracted buffer and bias | 68.3 deg |
| startup_time | 10 us | 0.36 us | ss_cold | startup | extracted | 0.36 us |
| startup_current | 1 uA | 3.75 uA | ss_cold | startup | extracted | 3.75 uA |
| noise | 150 uVrms | 99.3 uVrms (estimate from .noise) | ff_hot | noise | extracted | 99.3 uVrms |
| noise_margin (project, stretch) | 105 uVrms | 99.3 uVrms | ff_hot | noise | extracted | 99.3 uVrms |
| power | 480 uW | 395 uW | tt | function | extracted | 395 uW |
| sfdr | 62 dB | 55.3 dB, unmet, out of reach (pending) | ss_cold | model | model | 55.3 dB |
| model_pedestal | 0.3 mV | 0.013 mV | ff_hot | model | model against extracted | 0.013 mV |
| feedthrough (project) | 1.94 mV | 1.42 mV | ff_hot, vdd 1.26 V | droop | extracted | 1.42 mV |
| pd_current (project) | 1 uA | 0.254 uA | ff_hot, 0.2 V in | powerdown | extracted | 0.254 uA |
| pd_running_current (project) | 1 uA | 0.253 uA | ff_hot | pd_running | extracted | 0.253 uA |
| wake_time (project) | 2 us | 0.289 us | ss_cold, 1.0 V in | powerdown | extracted | 0.289 us |
| en_nonoverlap (project) | at least 1 ns | 2.02 ns | ff_hot, 0.2 V in | powerdown | extracted | 1.77 ns |
| vdda_only_current (project) | 1 uA | 0.035 uA | ff_hot | startup | extracted | 0.035 uA |
| buffer_phase_margin (buffer configuration) | at least 55 deg | 68.4 deg | ff_hot | loop | extracted buffer | 68.4 deg |
| bias_startup_current (bias configuration) | at least 1 uA | 3.75 uA | ss_cold | bias_startup | extracted bias | 3.75 uA |
| enable_off_state (enable configuration) | at least 0.95 | 1.00 | every corner | enable_off | extracted enable block | 1.00 |
| nonoverlap_gap (nonoverlap configuration) | at least 1.1 ns | 2.02 ns | ff_hot | nonoverlap_gap | extracted clock generator | new row |

Every row of signoff/quellis.toml is now judged with every block extracted, and the sign-off's table no longer says "on the schematic". With the clock generator drawn the rows moved by at most a rounding step, but for the phase timing. Its extracted gap is 0.2 to 0.3 ns longer (en_nonoverlap from 1.77 to 2.02 ns, nonoverlap_min from 1.79 to 2.02 ns) and the sampling instant 0.06 ns later at ss_cold, all far inside their limits. The model's SFDR at tt fell from 65.1 to 64.8 dB with the sampling instant, and still meets 62 dB. On the whole macro extracted, function_tt is 1.213 mV against 1.210 mV with the blocks as leaf cells and the wires estimated. The loop bench holds only the buffer and bias, and its row is judged on their extracted netlists. The vdda-only current is 0.035 uA at ff_hot after the 1 us ramp, against 0.007 uA after the 100 us ramp, because 20 us after a fast ramp the inner nodes of the detector's twenty-four device stack are still charging. It stays far inside its 1 uA.

The function error is mostly feedthrough. The function bench moves each level 300 ns into the hold of the sample before, so each error follows the step to the next level by the feedthrough ratio (at tt +1.21 mV before a +0.8 V step, and -0.05 mV for the last level, which no step follows). A converter that changes its input channel during the conversion sees the same error (Converter interface).

The SFDR row is met at tt (64.8 dB) and ff_hot (71.8 dB) and missed at ss_cold, where the on-resistance dead zone of the 1.14 V switch at -40 C leaves 55.3 dB against 62 dB. The switch screen's bound and three recorded attempts (doc/records/attempts/sfdr_1.rst to sfdr_3.rst, made by `make attempt-N`) show the row out of reach there, and it stands in signoff/pending with its best figure. The 68 dB stretch row is met at ff_hot only.

The project adds its own rows. The model's SFDR at tt and ff_hot, where the switch meets 62 dB, is held by the row sfdr_typical_fast, which the switch fault is aimed at. The phase timing is measured at the switch gates with the switch as their load (bench phases): sampling instant 0.56 ns at ss_cold (1 ns), non-overlap 2.02 to 2.31 ns over the corners (1 to 3 ns), ph1 against ph1b crossing 7.5 ps at ss_cold (20 ps) and gate edges 78 ps at tt (150 ps), in the same run on commit fb126ce. The corner crossings, the kit's skew corners among them, are recorded in doc/records/crossings.rst and a 300-seed pedestal record in doc/records/seeds.rst. What is not met or not built yet is listed in signoff/pending, which CI prints.

## Output noise

The output noise is an estimate from .noise: the sampled kT/C at the hold node in track, and the buffer at vout in hold with the input at 0.6 V, added in quadrature. The noise bench also prints the largest contributions by device (benches/noise_parts.tcl, which sums each device's noise mechanisms in quadrature and groups the repeated units of one array, with its own known-answer cases in tests/noise_parts.tcl).

The buffer's output device and its Miller zero resistor act on the output node, where their noise goes as kT/C of that node and not with the loop bandwidth. A 2 pF cap_cmim on vout beside the 1 pF next stage cuts both, fourteen output source units in place of ten keep the rising slew at ss_cold, and the zero resistor is halved. The Miller capacitor and the tail are unchanged, because raising them slowed the rising output until the settling row failed at ss_cold (design failures, section Output node reworked for noise margin). Power at tt rises from 336 to 403 uW. The figures are from `signoff sim` of the noise bench, on commit ea625ad for the earlier buffer and on 6da21a6 for this one.

| Corner | Total before | Total | Three largest in hold before (uVrms) | Three largest in hold now (uVrms) |
|---|---|---|---|---|
| ss_cold | 96.6 uVrms | 73.2 uVrms | zero resistor 51.1, output device 48.4, xin_n 30.9 | zero resistor 30.1, output device 29.7, xin_n 29.4 |
| tt | 112.8 uVrms | 86.6 uVrms | zero resistor 58.3, output device 57.5, xin_n 36.2 | output device 35.8, xin_n 34.8, zero resistor 34.6 |
| ff_hot | 129.5 uVrms | 100.8 uVrms | output device 67.1, zero resistor 65.0, xin_n 41.5 | output device 42.4, xin_n 40.3, zero resistor 39.1 |

The project's stretch row noise_margin (105 uVrms) is met at every corner.

## Converter interface

The datasheet (doc/datasheet.rst) gives what a converter designer reads before placing the IP, each from a run named there:

| Figure | Bench or run | Worst figure |
|---|---|---|
| SFDR against input frequency, 10.7 to 497 kHz | model, `make plots` (doc/plots/sfdr_frequency.png) | 62 dB reached up to 229 kHz at ss_cold, at every tone at tt and ff_hot |
| Supply rejection in hold at 1 MHz | psrr | -34.2 dB from vdd and -43.1 dB from vdda at ff_hot, so vdd must carry less than 10.6 mV of 1 MHz ripple for 0.5 LSB |
| Input kickback, 0.8 V change between samples | kickback | the vin pin jumps by 372 mV at ff_hot and is within 0.39 mV after 137 ns (ss_cold) |
| Input moving during hold, 0.8 V step 5 ns into hold | droop (feedthrough_mv) | the held value follows by 1.42 mV at ff_hot (1.8 LSB of the 0.8 V range), so a multiplexer must change channel at the start of track and not during the conversion |
| Output step in track, 0.2 to 1.0 V | settle, `make plots` (doc/plots/step_response.png) | overshoot of 232 mV at ff_hot on the rising step, within 0.5 mV after 194 ns at ss_cold |
| Overload, input at 0 V or vdd | overload record (doc/records/overload.rst, `make overload`) | no memory after three periods at 0 V or vdd (0.03 mV or less); during a hold, 0 V at the input moves a held 1.0 V by -16.6 mV at ff_hot, so that sample must be discarded |

The psrr and kickback benches are in signoff/quellis.toml with no row of their own, so `signoff run` passes them over and CI does not run them. `signoff sim signoff/quellis.toml psrr --corner C` (or kickback) prints their figures at a corner.

## Phase timing

| Quantity | Value |
|---|---|
| Period | 1 us. clk high for at least 400 ns (track), low for the rest (hold) |
| Sampling instant | ph1 falling at the main gates, 1 ns or less after clk falls |
| Non-overlap | a dummy turns on 1 to 3 ns after its main device turns off, and off 1 to 3 ns before it turns on |
| Output valid | vout is valid from 100 ns into hold until clk rises. The next stage's sampling switch must be fully open before that edge at every corner, because C_in and C_H share charge when the main switch closes and vout moves by 5 to 13 mV within 5 ns (function bench, edge_step_mv) |
| en | acts at once. en falling ends a hold and turns the output off, so it must fall after the converter's last sample. en rising in hold starts a hold, and the first valid sample is the one whose track began after the wake time |
| Power-up | vdd must come up before any input, and the input must stay below vdd + 0.3 V, or it forward-biases the switch PMOS drains into their n-well (0.29 mA into vdd at ff_hot with 1.0 V through 1 kOhm, startup bench). vdda comes up first (Power-down) |

## Power-down

en is a vdd-domain input from the converter's controller, high for operation. The enable block inverts it on vdd and shifts it to vdda with a cross-coupled sg13_hv PMOS pair and sg13_hv NMOS pull-downs, and buffers the result as on (high in operation) and off. With en low, bias pulls vbp to vdda, so every PMOS current source of bias and buffer is off, and holds vbn and the start-up node kick at vss. The start-up device's source is opened by a series PMOS gated by off, so no path from vdda to vss is left. The buffer's second-stage gate and its output are pulled to vss. When en rises, the pull-ups release and the start-up device conducts at once, because its gate is already low, so the beta-multiplier starts as it does at power-up and the buffer then slews from 0 V to the held value.

| Block | en high | en low |
|---|---|---|
| enable | on at vdda, off at vss | on at vss, off at vdda |
| bias | about 5 uA reference | vbp at vdda, vbn and kick at vss, no current |
| buffer | follows the hold node | second stage off, vout at vss |
| nonoverlap, sampler | track and hold with clk | clock gated, the sampler tracks in every clock state and draws only leakage |

While vdda is up and vdd is not, en and its complement are both low and the level shifter alone has no defined state. A vdd-present detector in the enable block (an sg13_hv NMOS gated by vdd against a stack of twenty-four 0.3 by 25 um sg13_hv PMOS, 49 to 58 nA of vdda current in power-down) then holds off high, so the IP stays powered down until vdd is up. A 55 fF cap_cmim holds the latch through a fast vdda ramp while the detector's load charges. The detector's load and the bias's start-up pull-down are single long channels rather than stacks of 50 um devices, because the inner nodes of a stack stopped ngspice's transient operating point at the fs corners (design failures, No operating point at the fs corners).

The clock generator takes clk or the complement of en, so with en low the sampler tracks in every clock state, its hold node follows the input, and nothing behind the gate switches while the converter's clock keeps running. The gate holds no state, so en acts at once: en falling in hold ends that hold, and en must fall after the converter's last sample. en rising in hold starts a hold at en's edge, and the first valid sample after en rises is the one whose track phase begins after the wake time. The model follows the same rules. The delay chains of the clock generator pass a rising edge at once and delay a falling one, so a phase that an en edge cuts short still leaves the whole delay between a main device and its dummy.

The powerdown bench (benches/powerdown.sp) drives clk and en through kit inverters on a supply of their own. en falls once in track and once in hold, and each is read at least 2 us later with clk held high, held low and running at 1 MHz. en then rises in track for the wake time, and in a run with the clock running it rises and falls in track, in hold and 2 to 4 ns from clk edges, for the shift of the first valid sample after each edge and the least non-overlap over every edge. Its measures (benches/measure/edges.ctl and nonoverlap.ctl) have their own known-answer cases in tests/measure.tcl. The figures below are the worst of the input levels 0.2 and 1.0 V, from the powerdown bench in the CI run of a fresh clone on commit fb126ce with every block extracted, and the vdda-only current from the startup bench in the same run. Every figure equals that of `make check` on commit 633d645, with the clock generator as its schematic, but the least non-overlap, which was 1.81, 1.77 and 1.82 ns, and at ss_cold the current with the clock running (0.049 uA), its vdd part (0.0004 uA) and the shift of the first valid sample (0.0004 mV). The 5 us pd_running bench, on which the planted power-down faults are judged, reads the current with the clock running after en falls in track at 0.2 V.

| Figure | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| vdd and vdda together with en low, clk held high | 1 uA | 0.050 uA | 0.058 uA | 0.249 uA |
| the same, clk held low | 1 uA | 0.049 uA | 0.058 uA | 0.254 uA |
| the same, clk running at 1 MHz | 1 uA | 0.050 uA | 0.058 uA | 0.252 uA |
| the same, 5 us bench pd_running (row pd_running_current) | 1 uA | 0.049 uA | 0.058 uA | 0.253 uA |
| of which vdd, worst clock state | | 0.0015 uA | 0.005 uA | 0.196 uA |
| wake_us, en rising in track to vout within 0.5 mV of its final value (row wake_time) | 2 us | 0.289 us | 0.215 us | 0.161 us |
| shift of the first valid sample after en rises | printed | 0.0003 mV | 0.0002 mV | 0.0010 mV |
| least non-overlap over every edge of the en run (row en_nonoverlap) | 1 ns | 2.12 ns | 2.02 ns | 2.02 ns |
| held value's move over a hold that en opens | printed | 1.7 mV | 2.0 mV | 2.5 mV |
| vdda current with vdd absent, settled after a 1 us or 100 us ramp (row vdda_only_current) | 1 uA | 0.020 uA | 0.027 uA | 0.035 uA |

The row pd_current is the worst of the three clock states. With the gate's en input tied high (the planted fault, 0.2 V in) the clock logic draws 0.97, 1.05 and 1.38 uA with clk running on the pd_running bench (faults of the same CI run), and before the gate the bench read the current with the clock stopped alone. At ff_hot most of the power-down current, 0.20 uA, is drawn from vdd by the sampler and its clock logic, which stay powered. One to two microseconds after a 1 us vdda ramp the vdda current is at most 0.138 uA (vdda_early_ua at ff_hot), while the inner nodes of the detector's stack still charge. An off-state record over 20 mismatch seeds at tt and ff_hot (doc/records/off_state_seeds.rst, made by `make off-state-seeds` on the single-channel detector load, commit 79b2195) shows off high before vdd rises in every seed, after both ramps. The enable configuration's own row shows the same off state on the extracted block at the three corners.

When en rises during hold, the buffer's input pair wakes with the hold node floating, and its gate overlap moves the held value by several mV over that hold. That sample must be discarded, and the model keeps its output unknown until the first track that begins after the wake time has ended. Power up vdda first, then vdd, then the input. This is the order that the startup bench runs with the whole circuit after both ramps, with en tied to vdd, so the IP is held off until vdd is up and then starts. The input must never come before vdd (Phase timing).

## Kit corners

Besides the three locked corners, every bench runs once at twelve crossings (`make crossings`, doc/records/crossings.rst): the pairings of devices, passives, supplies and temperature that the locked corners leave out, and the kit's skew corners sf and fs at -40 C with 1.14 V and vdda at 3.0 and 3.6 V, at 85 C with 1.26 V and 3.6 V, and fs at 27 C with 1.2 V and 3.3 V. At the fs corners ngspice's own search for an operating point first failed on the whole circuit, because the inner nodes of two 50 um PMOS stacks swung by kilovolts in the model's charge partition. Each stack was then made one long channel (design failures, No operating point at the fs corners), and the model bench seeds its DC and AC decks from a supply ramp and checks their operating points against it. ngspice's own transient fallback, which switches every source on at once, still stopped some runs at fs, so each transient deck now ends its search for an operating point with a 5 us transient in which every source ramps up from zero, after Newton's method, gmin stepping and source stepping (design failures, Operating points from a supply ramp). On commit 338d37c every bench found its operating point at every crossing, the 1440 mismatch runs of pedestal_mc among them, and every row is met at the skew crossings but the SFDR at sf and fs at -40 C (61.05 to 61.24 dB, the dead zone that holds the sfdr row at ss_cold) and the power row, which binds at tt alone (the datasheet, section Kit corners).

Both long channels are series stacks of 25 um devices again, so that the generator can draw them, and the bias's stack carries 20 fF on each inner node. With the sampler, buffer, bias and enable block extracted, every whole-circuit bench, the loop deck and the model bench find their operating points at the three corners and the twelve crossings (doc/records/operating_points.rst, made by `make operating-points` on commit a694fc4), each transient deck cut to its operating point and pedestal_mc with three seeds at each level. The noise, psrr and loop decks now take the same order as the transient decks, because the noise and psrr decks' hold operating point had failed at sf at -40 C on the detector's stack (design failures, Hold operating point of the AC decks at sf and -40 C).

## Use

The sign-off tool `signoff` must be installed on the machine, together with ngspice, Magic and the IHP SG13G2 kit under PDK_ROOT. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the layout and runs the whole circuit at tt, printing its figures |
| `make layout` | draws every block and then the top cell and its LEF into build/layout/ (`make layout-buffer` and so on for one block) |
| `make check` | builds the layout, then runs side by side, one make target each, the known-answer cases of the benches' own measurement scripts (tests/measure.tcl), of the model's spectrum, worst-of and crossing code (tests/model_measure.tcl), of the model itself (tests/model.tcl) of the noise bench's contributions (tests/noise_parts.tcl) and of the top cell's two netlists (tests/wired.tcl), and `signoff run` on each configuration in signoff/. It ends with a line for each of them, its exit status and time, and fails if any status is not 0 or is missing. This is the test command, which CI runs |
| `make screen` | the switch screen, written to doc/records/switch_screen.rst |
| `make feedthrough-floor` | the droop bench with the extracted switch alone, written to doc/records/feedthrough_floor.rst |
| `make dummies` | counts the dummy fingers in the extracted core against the switch schematic |
| `make crossings` | every bench with rows, the model bench and pedestal_mc among them, at the twelve corner crossings, the kit's skew corners among them, written to doc/records/crossings.rst (46 minutes on commit 338d37c with six simulations at a time) |
| `make seeds` | pedestal_3sigma with 300 seeds at ss_cold and ff_hot, written to doc/records/seeds.rst |
| `make off-state-seeds` | the startup bench over 20 mismatch seeds at tt and ff_hot, showing the enable block's off state while vdd is absent, written to doc/records/off_state_seeds.rst |
| `make cin-record` | the pedestal at ff_hot with and without C_in on the schematic, written to doc/records/pedestal_c_in.rst |
| `make layout-plot` | redraws doc/sampler_layout.png, doc/buffer_layout.png, doc/bias_layout.png, doc/enable_layout.png, doc/nonoverlap_layout.png and doc/quellis_th_layout.png with KLayout (needs PYTHON_EXE, a Python with the klayout module) |
| `make operating-points` | every whole-circuit bench cut to its operating point (the DC, AC and noise decks and the model bench whole) at the three corners and the twelve crossings, written to doc/records/operating_points.rst |
| `make spectrum` | a 64-sample spectrum of the whole circuit on transistors at tt and ss_cold beside the model's, written to doc/records/spectrum.rst |
| `make attempt-N` | applies doc/records/attempts/sfdr_N.patch to a copy, draws it and runs the model, droop and pedestal benches, written to doc/records/attempts/sfdr_N.rst |
| `make plots` | runs the model, loop and settle benches and draws the datasheet's plots into doc/plots/, SFDR against input frequency and the step response among them (needs gnuplot, the Debian package gnuplot-nox) |
| `make overload` | the overload bench at the three corners, the input at 0 V or vdd in hold and for three periods, written to doc/records/overload.rst |

The records are generated files, committed with the scripts that write them. None of these targets but `make check` runs in CI.

There are seven sign-off configurations. signoff/quellis.toml includes signoff/quellis.limits.toml, an equal copy of the locked limits, and names the cells, benches, the project's own rows and five planted faults. Every block has its layout key there, so every whole-circuit bench simulates them extracted. signoff/sampler.toml includes signoff/sampler.limits.toml, also an equal copy of the locked file, and signs off the drawn core alone: DRC, LVS, extraction and the core_pedestal row on bench core, in which the clock generator drives the core and the buffer loads its hold node. signoff/buffer.toml, signoff/bias.toml, signoff/enable.toml and signoff/nonoverlap.toml sign off the other blocks the same way, each with one row of the project's own on a bench of the block alone, and take the locked corners from signoff/include/corners.toml, which `make check` does not take for a configuration. signoff/quellis_macro.toml signs off the top cell with its LEF and runs function_tt on the whole macro extracted.

| Configuration | Row | Limit | Bench |
|---|---|---|---|
| buffer | buffer_phase_margin | at least 55 deg | loop: the extracted buffer in its loop with the 1 pF next stage, bias from its schematic, at 0.2, 0.6 and 1.0 V out |
| bias | bias_startup_current | at least 1 uA | bias_startup: the extracted bias from a vdda ramped from zero in 1 us and in 100 us, with the buffer's schematic on vbp, read through one more current-source unit |
| enable | enable_off_state | at least 0.95 | enable_off: off over vdda with vdda up and vdd absent, after both ramps, with the bias and buffer schematics as its load. At 0.95 the gate of the bias's start-up switch lies within 0.18 V of vdda, where that hv PMOS passes about 1.5 nA at ff_hot |
| nonoverlap | nonoverlap_gap | at least 1.1 ns | nonoverlap_gap: the extracted clock generator driving the sampler's clock drivers and switch from their schematics, with 10 fF of wire on each phase. The drivers take up to 20 ps of the gap on the way to the switch gates, where the whole circuit's nonoverlap_min asks 1.0 ns |
| quellis_macro | function_tt | 3 mV, at tt | function: the whole macro extracted, its drawn wires in place of the estimates |

`make check` runs its targets side by side, so the CI's time is that of quellis, the longest. The table gives each part's time in the CI run of a fresh clone on commit fb126ce (18 min 48 s in all on 8 cores), beside the CI run of a fresh clone on commit 6497d8c, before the clock generator was drawn and the macro assembled (19 min 52 s). A fault's time runs from the first to the last file in its run folder.

| Part | Before | After |
|---|---|---|
| quellis, rows | 832 s | 824 s |
| quellis, planted faults | 356 s | 300 s |
| bias_kick_switch_on_enable | 29 s | 30 s |
| nonoverlap_gate_en_tied_high | 45 s | 42 s |
| nonoverlap_nor_undelayed | 60 s | 53 s |
| bias_startup_kick_on_vss | 180 s | 134 s |
| sampler_p_main_finger_left_out (model bench) | 355 s | 299 s |
| quellis, whole target | 1,190 s | 1,124 s |
| sampler | 188 s | 168 s |
| buffer, bias, enable | 35, 54 and 49 s | 38, 54 and 48 s |
| nonoverlap | not built | 40 s |
| quellis_macro (DRC, LVS, LEF, extraction, function_tt) | not built | 217 s |

Drawing the clock generator added no measurable time to the whole-circuit benches, and the macro's configuration runs beside quellis, so the CI's time is still that of quellis's rows and faults. The two clock-generator faults now rebuild every layout, the top cell among them, before their runs.

Each planted fault is a patch that the sign-off applies to a copy of the project. A fault in a drawn block is a slip in its layout script, rebuilt by `make layout`, because every bench simulates the block's extracted netlist.

| Fault | Slip | Row that must fail |
|---|---|---|
| tests/faults/bias_startup_kick_on_vss.patch | in layout/bias.tcl, the start-up device's source strapped to the vss bus, so it can only pull vbn down | startup_current, and bias_startup_current in signoff/bias.toml |
| tests/faults/bias_kick_switch_on_enable.patch | in layout/bias.tcl, the gate of the start-up device's power-down switch strapped to the on bus instead of off, so it conducts in power-down while kick is held at vss | pd_running_current |
| tests/faults/nonoverlap_nor_undelayed.patch | in layout/nonoverlap.tcl, the gates of the track-side NOR dropped onto the hold side's output track instead of its delayed copy's | nonoverlap_min (0.154 ns at ff_hot in the same run) |
| tests/faults/nonoverlap_gate_en_tied_high.patch | in layout/nonoverlap.tcl, the gates of the clock gate's en inverter dropped onto vdd, so the gate always passes clk and the clock logic keeps switching in power-down | pd_running_current (1.38 uA at ff_hot in the faults check of the CI run on commit fb126ce) |
| tests/faults/sampler_n_dummy_left_out.patch | the layout loop that places the N dummy starts one group late, so the dummy is missing | core_pedestal (2.0 to 3.3 mV) |
| tests/faults/sampler_p_dummy_left_out.patch | the same slip in the P dummy loop, one of twelve P dummies missing | LVS, since the core pedestal stays near 1 mV |
| tests/faults/sampler_p_main_finger_left_out.patch | the layout loop that places the main PMOS fingers places one of each pair, so the main PMOS is half its width while its dummies stay whole | sfdr_typical_fast, the model's SFDR at tt (57.8 dB) |
