Quellis track-and-hold
======================

Quellis is a buffered track-and-hold for the input of a microcontroller's 10-bit, 1 MS/s SAR ADC on IHP SG13G2. A dummy-compensated CMOS transmission gate on sg13_lv devices samples the input onto a cap_cmim hold capacitor C_H. A matched cap_cmim C_in on the input side of the gate makes the channel charge of the switch split evenly, so half-width dummies cancel it. A two-stage Miller op-amp on sg13_hv devices, in unity gain from the 3.3 V supply, drives the converter's 1 pF sampling capacitor. A non-overlapping clock generator derives the switch and dummy phases from the converter's sample clock, and a beta-multiplier biases the buffer. An enable block shifts the power-down input en into the 3.3 V domain, and with en low the IP draws only leakage. There is no trim, so every figure below is untrimmed.

Quellis is delivered as the hard macro quellis_th, 387.5 by 210.1 um, with its pins on the edge and a LEF abstract. Every block is drawn, and every whole-circuit figure below simulates the blocks' extracted layouts unless it says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 8 62

   * - Pin
     - Type
     - Layer
     - Side
     - Function
   * - vin
     - analog input
     - Metal4
     - south
     - Signal, 0.2 to 1.0 V, from a source of 1 kOhm. C_in, the input-side twin of C_H, is placed on this pin inside the core.
   * - clk
     - digital input
     - Metal3
     - west
     - Sample clock from the converter's controller, 0 to vdd. High is track and low is hold. The sample is taken on the falling edge.
   * - en
     - digital input
     - Metal3
     - west
     - Enable from the converter's controller, 0 to vdd. High for operation, low for power-down. It acts at once and gates the clock, so with en low the sampler tracks whatever clk does.
   * - vout
     - analog output
     - Metal4
     - north
     - Held value through the buffer. It drives the next stage's 1 pF sampling capacitor. At vss in power-down.
   * - vdd
     - supply
     - Metal3
     - west
     - Switch and clock supply, 1.14 to 1.26 V.
   * - vdda
     - supply
     - Metal4
     - north
     - Buffer and bias supply, 3.0 to 3.6 V.
   * - vss
     - ground
     - Metal3
     - south
     - Common ground and substrate. The pin is the outer ring's south side.

The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (ss devices, 1.14 V, 3.0 V, -40 C, wcs passives) and ff_hot (ff devices, 1.26 V, 3.6 V, 85 C, bcs passives). Every testbench feeds the input through 1 kOhm with 1 ns edges, drives clk from a kit inverter (sg13g2_inv_1) and loads vout with a 1 pF cap_cmim.

Phase timing
------------

The sample is taken when ph1, the main NMOS gate, falls. The dummies turn on only after their main devices are off and then take their channel charge from the hold node alone. Between the main switch turning off and the dummies turning on, the hold node carries the uncancelled charge, and the pedestal is therefore measured at the output 100 ns into hold, once the buffer has recovered. When clk rises, the main switch turns on and C_in and C_H share their charge, so vout moves by 3 to 8 mV within 5 ns. The next stage must therefore sample vout only between 100 ns into hold and the rising edge of clk, and its sampling switch must be fully open before that edge at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Quantity
     - Requirement
     - Min
     - Typ
     - Max
     - Unit
   * - Period
     - 1
     -
     -
     -
     - us
   * - Track, clk high
     - at least 400
     -
     -
     -
     - ns
   * - Sampling instant, ph1 falling after clk falls
     - at most 1
     - 0.317
     - 0.415
     - 0.561
     - ns
   * - Non-overlap, shortest gap between a main device and its dummy
     - at least 1
     - 2.02
     - 2.03
     - 2.15
     - ns
   * - Non-overlap, longest such gap
     - at most 3
     - 2.16
     - 2.19
     - 2.31
     - ns
   * - Crossing of ph1 and ph1b
     - at most 20
     - 2.35
     - 2.65
     - 7.49
     - ps
   * - Slowest switch gate edge, 10 to 90 %, at tt
     - at most 150
     -
     - 77.9
     -
     - ps
   * - Output valid
     - from 100 ns into hold until clk rises
     -
     -
     -
     -
   * - vout step in the 5 ns after clk rises
     - not to be sampled
     - 2.74
     - 5.07
     - 8.29
     - mV

The gate timing is measured at the switch gates with the extracted core as their load (bench phases), and the output step by the function bench. Both are extracted figures from the CI run of a fresh clone on commit fb126ce, with every block extracted. With the clock generator as its schematic (``make check`` on commit 633d645) the sampling instant was 0.290 to 0.499 ns, the shortest gap 1.79 to 1.84 ns and the vout step 4.62 to 11.4 mV.

vdd must come up before any input is applied, and the input must stay below vdd + 0.3 V. An input present while vdd is off forward-biases the drains of the switch PMOS into their n-well. With 1.0 V through 1 kOhm and vdd held at zero, the startup bench in the same run measures a peak of 137 uA into vdd at ss_cold, 205 uA at tt and 298 uA at ff_hot (extracted). vdda comes up first (Power-down below).

Input
-----

The vin pin carries C_in, the input-side twin of C_H, so the source sees about 8 to 10 pF in track and in hold (C_in of the model bench, 7.9 pF at ff_hot to 9.6 pF at ss_cold). During hold C_in follows the source while C_H keeps the sample. When clk rises, the main switch joins them and they share their charge, so the pin jumps toward the held value by a little under half the change between samples and recovers through the source resistance. The driver must supply this current without disturbance, and the pin settles well inside the 400 ns of track.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure (kickback bench, 0.8 V change between samples, 1 kOhm source)
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Jump at vin as track begins, larger of the two directions
     - 329
     - 359
     - 372
     - mV
   * - Peak current drawn from the driver (the jump across 1 kOhm)
     - 329
     - 359
     - 372
     - uA
   * - Recovery from clk rising until vin stays within 0.39 mV of its final value
     - 137
     - 127
     - 116
     - ns

These are extracted figures from ``signoff sim`` of the kickback bench at each corner on commit 23d804e, with the sampler core, buffer, bias and enable block extracted, the same to the printed digits as the run on commit 6da21a6 with the core alone extracted.

The signal range is 0.2 to 1.0 V. The pin may go anywhere between 0 V and vdd without harm, with vdd up. Beyond -0.3 V or vdd + 0.3 V the switch junctions are forward-biased, as at power-up (Phase timing). An overload leaves no memory: after the input has been held at 0 V or at vdd for three periods, the first sample after it returns into the range agrees with a clean sample of the same level within 0.03 mV at every corner.

An input outside the signal range during hold does corrupt the sample being held. At 0 V the main NMOS is held off by less than its usual 0.2 V, and at vdd the same is true of the main PMOS, so the switch leaks into the hold node. The table gives the held value's move from 100 ns into hold to the end of hold, less the same move with the input at the near end of the range. A sample whose hold saw the input leave the signal range must be discarded.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Input during hold, held level
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - 0 V, 0.2 V held
     - 0.000
     - -0.140
     - -7.60
     - mV
   * - 0 V, 1.0 V held
     - -0.008
     - -0.324
     - -16.6
     - mV
   * - vdd, 0.2 V held
     - 0.006
     - 0.045
     - 3.34
     - mV
   * - vdd, 1.0 V held
     - -0.001
     - 0.036
     - 2.90
     - mV

These are extracted figures from the overload record (doc/records/overload.rst, ``make overload``) on commit e40ce3d, the same to the printed digits as its run on commit 6da21a6.

Input moving during hold
~~~~~~~~~~~~~~~~~~~~~~~~

The switch's source and drain straps face each other across every finger, so a move of the input during hold reaches the floating hold node. A 0.8 V input step 5 ns into hold moves the held value by the figures below (bench droop, feedthrough_mv, the held value's move across the step less the leakage over the same time).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure (droop bench, 0.8 V step in hold, vdd 1.14 and 1.26 V)
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Move of the held value, larger of the two directions
     - 1.17
     - 1.29
     - 1.42
     - mV
   * - The same as a ratio of the step
     - -56.7
     - -55.9
     - -55.0
     - dB

These are extracted figures from the CI's test command (``make check``) on commit 633d645. A converter whose input multiplexer changes channel during the conversion sees this error, up to 1.8 LSB of the 0.8 V range at ff_hot for a full-scale change. The multiplexer must therefore switch at the start of track, or while the converter has no sample to keep. The function row measures the same error, because the function bench moves each level 300 ns into the hold of the sample before (1.83 mV at ff_hot before a +0.8 V step, -0.05 mV at tt for the last level, which no step follows).

Output
------

vout follows the hold node through the buffer in unity gain and drives the converter's 1 pF sampling capacitor. The buffer's input offset is not trimmed and is not part of the pedestal rows, so it adds to every held value. The function rows hold its systematic part but not its part from mismatch. A large step in track makes the output slew. A rising output turns the output device off, so it slews on the fourteen output-source units alone into the load, the output capacitor and the Miller capacitor, and overshoots before the second stage recovers. A falling output is pulled down by the output device and hardly overshoots. The settling row is met with margin at every corner.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure (settle bench, 0.8 V steps in track, 1 kOhm source, 1 pF load)
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Overshoot of the rising step above its final value
     - 144
     - 147
     - 232
     - mV
   * - Rising step, from the input edge to the last moment vout lies more than 0.5 mV from its final value
     - 194
     - 157
     - 133
     - ns
   * - Falling step, the same
     - 156
     - 142
     - 129
     - ns
   * - Error 250 ns after the step, larger of the two (settling row, at most 0.5 mV)
     - 0.041
     - 0.029
     - 0.009
     - mV

These are extracted figures from ``make check`` on commit 633d645.

.. figure:: plots/step_response.png
   :width: 640

   Output after a 0.2 to 1.0 V input step in track at the three corners. Drawn by ``make plots`` from the settle bench.

Power-down
----------

With en low the bias and the buffer carry no current and vout is pulled to vss. Bias pulls vbp to vdda, which turns off every PMOS current source of bias and buffer, and holds vbn and the start-up node at vss, with the start-up device's source opened by a series switch. The buffer's second-stage gate and its output go to vss. The clock may keep running. The clock generator takes clk or the complement of en, so with en low the sampler tracks in every clock state and nothing behind the gate switches. When en rises, the beta-multiplier starts as at power-up, because its start-up device is already on, and the buffer slews from 0 V to the held value.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - en high
     - en low
   * - enable
     - on at vdda, off at vss
     - on at vss, off at vdda
   * - bias
     - about 5 uA reference
     - vbp at vdda, vbn and kick at vss, no current
   * - buffer
     - follows the hold node
     - second stage off, vout at vss
   * - nonoverlap, sampler
     - track and hold with clk
     - clock gated, the sampler tracks in every clock state, leakage only

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (powerdown and startup benches, worst of 0.2 and 1.0 V in)
     - Limit
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Current of vdd and vdda together with en low, clk held high
     - 1
     - 0.050
     - 0.058
     - 0.249
     - uA
   * - The same, clk held low
     - 1
     - 0.049
     - 0.058
     - 0.254
     - uA
   * - The same, clk running at 1 MHz
     - 1
     - 0.050
     - 0.058
     - 0.252
     - uA
   * - Of which vdd, worst clock state
     -
     - 0.0015
     - 0.005
     - 0.196
     - uA
   * - Wake, en rising in track to vout within 0.5 mV of its final value (wake_time)
     - 2
     - 0.289
     - 0.215
     - 0.161
     - us
   * - Shift of the first valid sample after en rises, against a settled sample
     - none
     - 0.0003
     - 0.0002
     - 0.0010
     - mV
   * - Least non-overlap over every edge, en moving near clk edges (en_nonoverlap)
     - at least 1
     - 2.12
     - 2.02
     - 2.02
     - ns
   * - Held value's move over a hold that en opens, against a settled hold
     - none
     - 1.66
     - 2.02
     - 2.54
     - mV
   * - vdda current with vdd absent, after a 1 us and a 100 us vdda ramp (vdda_only_current)
     - 1
     - 0.020
     - 0.027
     - 0.035
     - uA
   * - Power of both supplies at 1 MS/s with en high, for comparison
     -
     -
     - 395
     -
     - uW

Each current is the worst of en falling in track and in hold, read from 2 us after en falls and averaged over whole clock periods, and the row pd_current takes the worst of the three clock states. These figures are from the powerdown and startup benches in the CI run of a fresh clone on commit fb126ce, with every block extracted, and equal to their printed digits those of ``make check`` on commit 633d645, with the clock generator as its schematic, but the least non-overlap (1.81, 1.77 and 1.82 ns there) and, at ss_cold, the current with the clock running (0.049 uA), its vdd part (0.0004 uA) and the shift of the first valid sample (0.0004 mV). The current with the clock running is also the row pd_running_current, on a 5 us bench (pd_running) at which the planted power-down faults are aimed, 0.049, 0.058 and 0.253 uA in the same run. Without the gate the clock generator and the switch drivers charge about 0.8 pF from vdd every period. With the gate's en input tied high (the planted fault, commit 29af391, 0.2 V in) the current with clk running is 0.89 uA at ss_cold, 0.97 uA at tt and 1.28 uA at ff_hot. Before the gate (commit 6da21a6) the bench read the current with the clock stopped alone, 0.059, 0.070 and 0.272 uA. At ff_hot 0.20 uA of the power-down current is drawn from vdd by the sampler and its clock logic, which stay powered. The vdda part of the power-down current, 49 to 58 nA over the corners, is mostly the enable block's vdd detector.

en timing
~~~~~~~~~

en acts at once and is not timed to clk. With en low the sampler tracks whatever clk does, so en falling during a hold ends that hold, and the enable block pulls vout to vss within tens of ns. en must therefore fall after the converter has taken its last sample. en rising while clk is low starts a hold at en's edge, while the buffer is still waking, and the held value then moves by up to 4 mV over that hold, as the table shows, so that sample must be discarded. The first valid sample after en rises is the one whose track phase begins after the wake time. The powerdown bench raises en in track, in hold and 3 ns before and after each clk edge with the clock running, and the first valid sample after each lies within 0.001 mV of a settled one at every corner. An en edge near a clk edge cuts a phase short. The clock generator's delay chains pass a rising edge at once and delay a falling one, so such a short phase still leaves the full delay between a main device and its dummy, and the least non-overlap over every edge of the run (en also 2 to 4 ns from clk edges) is 1.77 ns at the three corners and 1.62 ns at the skew crossings (sf at -40 C).

Power up vdda first, then vdd, then the input. While vdda is up and vdd is not, en and its complement are both low, and a vdd-present detector in the enable block holds the IP in power-down. One to two microseconds after a 1 us vdda ramp the vdda current is at most 0.138 uA (ff_hot), while the inner nodes of the detector's twenty-four device load still charge, and 20 us after the ramp it is 0.035 uA. The startup bench runs this order at both ramps with en tied to vdd, and a record over 20 mismatch seeds at tt and ff_hot (doc/records/off_state_seeds.rst, ``make off-state-seeds``) shows the off state in every seed.

Electrical characteristics
--------------------------

Min and Max are the least and greatest figure over the three corners and, where a row asks for them, over both ends of the switch supply and the input levels. Typ is the figure at tt. Each row names its source. Extracted means the whole circuit with every block from its extracted layout (Magic, capacitance only) and estimates of the inter-block wires, and extracted macro the top cell extracted whole with its drawn wires. Model means the real-number SystemVerilog model, whose parameters come from runs of the same extracted circuit at the same corner. The runs are those of the CI's test command (``make check``, ``signoff run`` of every configuration side by side) in a fresh clone on commit fb126ce (CI, fb126ce in the table), with the pedestal_mc bench run over its 40 seeds at each level and the model bench among them. Against ``make check`` on commit 633d645, with the clock generator as its schematic, every figure is equal to its printed digits but the SFDR at tt (65.1 dB), the pedestal at tt (0.0524 mV), the three-sigma maximum (0.166 mV) and the model pedestal (0.00941 to 0.0127 mV).

.. list-table::
   :header-rows: 1
   :widths: 30 11 8 8 8 6 10 19

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Pedestal, largest magnitude over 0.2 to 1.0 V
     - 1.5 (stretch 0.7)
     - 0.0428
     - 0.0529
     - 0.108
     - mV
     - extracted
     - CI, fb126ce
   * - Pedestal at the hold node of the core alone (sampler configuration)
     - 1.5
     - 0.0444
     - 0.0535
     - 0.114
     - mV
     - extracted
     - CI, fb126ce
   * - Pedestal mean plus and minus three sigma, 40 seeds at vdd 1.14 V, at 0.2, 0.6 and 1.0 V
     - -3 to 3
     - -0.106
     - -0.065 to 0.151
     - 0.165
     - mV
     - extracted
     - CI, fb126ce
   * - Settling 250 ns after a 0.8 V step in track
     - 0.5
     - 0.0086
     - 0.0292
     - 0.0411
     - mV
     - extracted
     - CI, fb126ce
   * - Droop over 600 ns, input at the far end of the range, vdd 1.14 and 1.26 V
     - 0.5
     - 0.0091
     - 0.0432
     - 0.411
     - mV
     - extracted
     - CI, fb126ce
   * - Held value moved by a 0.8 V input step 5 ns into hold (project row feedthrough)
     - 1.94
     - 1.17
     - 1.29
     - 1.42
     - mV
     - extracted
     - CI, fb126ce
   * - Buffer phase margin with 1 pF, worst of 0.2, 0.6 and 1.0 V out
     - at least 55
     - 68.3
     - 70.4
     - 72.0
     - deg
     - extracted buffer and bias
     - CI, fb126ce
   * - Bias start-up time after the supply reaches 90 %
     - 10
     - 0.066
     - 0.189
     - 0.356
     - us
     - extracted
     - CI, fb126ce
   * - Bias reference current at the end of start-up
     - at least 1
     - 3.75
     - 4.97
     - 6.63
     - uA
     - extracted
     - CI, fb126ce
   * - Output noise, sampled kT/C and buffer, estimate from .noise
     - 150 (stretch 105)
     - 72.3
     - 85.5
     - 99.3
     - uVrms
     - extracted
     - CI, fb126ce
   * - SFDR, 497 kHz, 0.8 Vpp, 1024 points
     - at least 62 (stretch 68)
     - 55.3
     - 64.8
     - 71.8
     - dB
     - model
     - CI, fb126ce
   * - SFDR at tt and ff_hot (project row sfdr_typical_fast)
     - at least 62
     - 64.8
     - 64.8
     - 71.8
     - dB
     - model
     - CI, fb126ce
   * - Power of both supplies at 1 MS/s, tt
     - 480
     - 395
     - uW
     - extracted
     - CI, fb126ce
   * - Model pedestal against a fresh transistor run at 0.3, 0.5, 0.7 and 0.9 V
     - 0.3
     - 0.00916
     - 0.0109
     - 0.0131
     - mV
     - model against extracted
     - CI, fb126ce
   * - Held output against input (function_tt), nine levels, tt, no mismatch. The buffer's untrimmed offset from mismatch comes on top.
     - 3
     - 1.21
     - mV
     - extracted
     - CI, fb126ce
   * - Held output against input (macro configuration), nine levels, tt, on the whole macro extracted with its drawn wires, no mismatch. The buffer's untrimmed offset from mismatch comes on top.
     - 3
     - 1.21
     - mV
     - extracted macro
     - CI, fb126ce
   * - Held output against input, nine levels, every corner, no mismatch. The buffer's untrimmed offset from mismatch comes on top.
     - 3
     - 1.11
     - 1.21
     - 1.83
     - mV
     - extracted
     - CI, fb126ce
   * - Attempt (record)
     - ss_cold (dB)
     - tt (dB)
     - ff_hot (dB)
     - Droop at ff_hot (mV)
   * - As built, 34 cells a side
     - 55.3
     - 64.8
     - 71.8
     - 0.411
   * - 1. C_H and C_in at 30 cells (sfdr_1)
     - 56.3
     - 65.7
     - 72.3
     - 0.463
   * - 2. every switch finger at L = 0.13 um (sfdr_2)
     - 47.9
     - 64.0
     - 75.2
     - 0.639, over the row
   * - 3. 32 main PMOS fingers, 32 cells (sfdr_3)
     - 57.0
     - 65.8
     - 71.9
     - 0.473

The first attempt spends the droop margin on a smaller C_H. The second shortens the channel to 0.13 um, which raises the threshold at ss_cold and the off-current at 1.14 V, so it breaks the droop row and was undone. The third takes the screen's best gate with C_H scaled to its droop, and leaves the feedthrough 0.02 mV inside its row. None comes within 5 dB of 62 dB at ss_cold, and the design keeps its margins. The 68 dB stretch is met at ff_hot only.

The power row is judged at tt alone. The function bench of the same runs prints 272 uW at ss_cold and 575 uW at ff_hot (vdda 3.6 V), which no row judges.

.. figure:: plots/pedestal.png
   :width: 640

   Pedestal against input at the three corners. The lines are the model's table at the hold node (five levels). The squares are at the output, filled from a fresh transistor run and open from the model, at inputs between the table points. Drawn by scripts/plots.tcl (``make plots``) from the model runs.

.. figure:: plots/loop_gain.png
   :width: 640

   Loop gain of the buffer with its 1 pF load at tt, by series injection at the inverting input, at 0.2, 0.6 and 1.0 V out, with the buffer and bias extracted. The crossover lies between 12.4 and 12.6 MHz. Drawn by scripts/plots.tcl (``make plots``) from the loop bench at tt.

Kit corners
-----------

Besides the three corners above, every bench with rows, the model bench and pedestal_mc among them, runs once at twelve crossings (doc/records/crossings.rst, ``make crossings``): slow devices hot, fast devices cold, fast devices hot at the low supplies, and each passive corner against the other devices, and the kit's skew corners with typical passives. These are sf (slow NMOS, fast PMOS) and fs (the reverse) at -40 C with 1.14 V and vdda at 3.0 and 3.6 V and at 85 C with 1.26 V and 3.6 V, and fs at 27 C with 1.2 V and 3.3 V. The level shifter's weakest case is sf at -40 C with vdda at 3.6 V, and the transmission gate's balance moves most at sf and fs.

The crossings run on commit 338d37c, with the sampler core alone extracted, found the operating point of every bench at every crossing and met every row at the seven skew crossings except three. The model's SFDR reaches 61.05 to 61.24 dB at sf and fs at -40 C against 62 dB, the dead zone of the 1.14 V switch at -40 C that holds the sfdr row at ss_cold (the row is pending there as out of reach). The power row states the power at tt, and at 85 C with 3.6 V the supply current is higher, as at ff_hot. The 68 dB SFDR stretch is met at fs at 85 C alone of the skew crossings. The worst figures over the skew crossings are:

.. list-table::
   :header-rows: 1
   :widths: 26 20 20 16 18

   * - Row
     - Limit
     - Worst over the skew crossings
     - Crossing
     - Status
   * - sampling_instant
     - at most 1
     - 0.415 ns
     - fs_cold
     - met at all seven
   * - nonoverlap_min
     - at least 1
     - 1.63 ns
     - fs_cold_high
     - met at all seven
   * - nonoverlap_max
     - at most 3
     - 2 ns
     - sf_hot
     - met at all seven
   * - gate_skew
     - at most 20
     - 4.51 ps
     - sf_cold
     - met at all seven
   * - gate_edges
     - at most 150
     - 88.4 ps
     - sf_cold
     - met at all seven
   * - phase_margin
     - at least 55
     - 70.2 deg
     - sf_hot
     - met at all seven
   * - startup_time
     - at most 10
     - 0.413 us
     - fs_cold
     - met at all seven
   * - startup_current
     - at least 1
     - 4.3 uA
     - fs_cold
     - met at all seven
   * - vdda_only_current
     - at most 1
     - 0.011 uA
     - sf_hot
     - met at all seven
   * - pedestal
     - at most 1.5
     - 0.0782 mV
     - fs_hot
     - met at all seven
   * - pedestal_stretch
     - at most 0.7
     - 0.0782 mV
     - fs_hot
     - met at all seven
   * - droop
     - at most 0.5
     - 0.217 mV
     - fs_hot
     - met at all seven
   * - feedthrough
     - at most 1.94
     - 1.29 mV
     - sf_cold_high
     - met at all seven
   * - settling
     - at most 0.5
     - 0.0534 mV
     - sf_cold
     - met at all seven
   * - noise
     - at most 150
     - 95.5 uV
     - fs_hot
     - met at all seven
   * - noise_margin
     - at most 105
     - 95.5 uV
     - fs_hot
     - met at all seven
   * - pedestal_3sigma
     - at least -3, at most 3
     - 0.154 mV
     - sf_hot
     - met at all seven
   * - sfdr
     - at least 62
     - 61.05 dB
     - sf_cold
     - missed at sf_cold, sf_cold_high, fs_cold, fs_cold_high
   * - model_pedestal
     - at most 0.3
     - 0.0117 mV
     - sf_cold_high
     - met at all seven
   * - sfdr_stretch
     - at least 68
     - 61.05 dB
     - sf_cold
     - missed at sf_cold, sf_cold_high, sf_hot, fs_cold, fs_cold_high, fs_typical
   * - sfdr_typical_fast
     - at least 62
     - 61.05 dB
     - sf_cold
     - missed at sf_cold, sf_cold_high, fs_cold, fs_cold_high
   * - power
     - at most 480
     - 514.7 uW
     - sf_hot
     - missed at sf_hot, fs_hot
   * - function_tt
     - at most 3
     - 1.5 mV
     - fs_hot
     - met at all seven
   * - function
     - at most 3
     - 1.5 mV
     - fs_hot
     - met at all seven
   * - pd_current
     - at most 1
     - 0.111 uA
     - sf_hot
     - met at all seven
   * - wake_time
     - at most 2
     - 0.263 us
     - fs_cold
     - met at all seven
   * - en_nonoverlap
     - at least 1
     - 1.60 ns
     - fs_cold
     - met at all seven

Each transient deck takes its operating point from Newton's method, gmin stepping or source stepping, and where all three fail, from a 5 us transient in which every supply and source ramps up from zero (design failures, Operating points from a supply ramp). At the fs crossings ngspice's own fallback, with the sources switched on at once, had stopped some runs of the powerdown, model and pedestal_mc benches. With the ramp alone, the benches at fs at -40 C (vdda 3.0 V) and at 27 C give the figures of the crossings run within 0.0003 mV, 0.01 dB and 1.3 ps.

With the buffer, bias and enable block extracted and both long channels drawn as series stacks, the operating-points record (doc/records/operating_points.rst, ``make operating-points`` on commit a694fc4) shows every whole-circuit bench, the loop deck and the model bench finding their operating points at the three corners and at every crossing. The rows at the crossings have not been run again on the extracted blocks.

Output noise
------------

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise. The noise bench takes the sampled kT/C at the hold node in track, and the buffer's noise at vout in hold with the input at 0.6 V, where the off switch conducts least, and adds the two in quadrature. It also prints the largest contributions by device. Each is the sum of that device's noise mechanisms in quadrature, with the repeated units of one array (the output source units, for example) taken together.

Most of the noise is the buffer's. Its output device and its Miller zero resistor act on the output node, where their noise goes as kT/C of that node and does not fall with the loop bandwidth. A 2 pF cap_cmim on vout, beside the 1 pF next stage, cuts both. Fourteen output source units in place of ten keep the rising slew at ss_cold, where the output slews on their current alone, and the zero resistor is halved to about 0.84 kOhm, because its noise at the output goes as gm2 times its value. The Miller capacitor and the tail are unchanged. The project's stretch row noise_margin (105 uVrms, 30 % inside the limit) is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 39

   * - Corner
     - Total (uVrms)
     - kT/C, track (uVrms)
     - Buffer, hold (uVrms)
     - Three largest contributions in hold (uVrms)
   * - ss_cold, before
     - 96.6
     - 20.0
     - 94.5
     - zero resistor 51.1, output device 48.4, input device xin_n 30.9
   * - ss_cold
     - 73.2
     - 20.0
     - 70.4
     - zero resistor 30.1, output device 29.7, input device xin_n 29.4
   * - tt, before
     - 112.8
     - 22.4
     - 110.5
     - zero resistor 58.3, output device 57.5, input device xin_n 36.2
   * - tt
     - 86.6
     - 22.3
     - 83.7
     - output device 35.8, input device xin_n 34.8, zero resistor 34.6
   * - ff_hot, before
     - 129.5
     - 24.8
     - 127.1
     - output device 67.1, zero resistor 65.0, input device xin_n 41.5
   * - ff_hot
     - 100.8
     - 24.8
     - 97.7
     - output device 42.4, input device xin_n 40.3, zero resistor 39.1

The figures are extracted (sampler core from its layout), from ``signoff sim`` of the noise bench at each corner, on commit 6da21a6 for the present buffer (a run on commit 79b2195, with the clock gate, gave the same totals within 0.1 uVrms) and on commit ea625ad for the buffer before the rework (ten output units, a 1.6 kOhm zero resistor, no output capacitor). The input pair's other device (xin_p) and the output source units follow at 28.6 to 38.9 uVrms and the mirror at 22.1 to 33.3 uVrms. In track the kT/C is shared between the switch (15.8 to 17.7 uVrms) and the 1 kOhm source (12.2 to 17.2 uVrms). The attempts that led to this buffer are in the design failures (section Output node reworked for noise margin).

With the buffer, bias and enable block extracted (``make check`` on commit 633d645), the totals are 72.3, 85.5 and 99.3 uVrms at ss_cold, tt and ff_hot, of which the kT/C in track is 20.0, 22.4 and 24.8 uVrms and the buffer in hold 69.5, 82.5 and 96.2 uVrms. The extracted devices are renumbered, so the noise bench's contributions then name blocks rather than devices. In hold the buffer gives 68.9, 81.8 and 94.5 uVrms, the bias 9.3, 10.1 and 10.2 uVrms, and the sampler 1.0, 3.4 and 14.4 uVrms.

SFDR against input frequency
----------------------------

The model gives the SFDR at 14 coherent tones from 10.7 kHz to 497 kHz (bins 11 to 509 of a 1024-point record at 1 MS/s), 0.8 Vpp about 0.6 V, each corner with the parameters of its own model bench run. The third harmonic is the largest spur at every tone and corner. At tt and ff_hot every tone meets the 62 dB row, and the lowest figures are 65.1 dB and 71.8 dB at 497 kHz. At ss_cold the held value lags the input through the on-resistance dead zone of the switch, and the resulting third harmonic grows with frequency, so the SFDR reaches 62 dB only up to 229 kHz. That frequency is interpolated in dB against log frequency between the tones at 196 kHz (63.3 dB) and 245 kHz (61.4 dB). At ff_hot below about 40 kHz the tracking error no longer sets the spur, and the curve levels off near 86.5 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model)
     - ss_cold
     - tt
     - ff_hot
   * - Highest input frequency at which the SFDR reaches 62 dB
     - 229 kHz
     - every tone to 497 kHz
     - every tone to 497 kHz
   * - SFDR at 98.6 kHz
     - 69.3 dB
     - 79.1 dB
     - 82.6 dB
   * - SFDR at 245 kHz
     - 61.4 dB
     - 71.2 dB
     - 76.9 dB
   * - SFDR at 497 kHz
     - 55.3 dB
     - 65.1 dB
     - 71.8 dB

.. figure:: plots/sfdr_frequency.png
   :width: 640

   SFDR of the model against input frequency at the three corners. Each point is a 1024-point coherent record at 1 MS/s with a 0.8 Vpp tone, and the dashed line is the 62 dB limit. The dotted marker shows where ss_cold falls through the limit (229 kHz). Drawn by scripts/plots.tcl (``make plots``) from the model runs on commit 617142f, with the sampler core, buffer, bias and enable block extracted.

Supply rejection
----------------

In hold the hold node floats, so a supply moves the held value through capacitance. From vdd the coupling is 153 to 157 fF into a hold node of 8.1 to 9.7 pF. About 60 % of it is the n-well of the switch PMOS (the hold-side diffusions and the channels of the P dummies, which are on in hold), and the rest is the gates that vdd drives high in hold (ph1b on the main PMOS and ph2 on the N dummy). From vdda the coupling is about 62 fF, through the n-well of the buffer's input pair. A held sample moves by the hold ratio times the change of the supply since the sampling instant. In track the input network sets the hold node, and the buffer's own rejection sets the output.

The psrr testbench holds the input at 0.6 V and clk static, low for hold and high for track, and applies an AC ripple to vdd alone and then to vdda alone. The kit inverter that drives clk is on a supply of its own, so only the IP's pins carry the ripple. The figures are the magnitude of vout over the supply ripple from ``signoff sim`` of the psrr bench at each corner on commit 23d804e, with the sampler core, buffer, bias and enable block extracted. Against the run on commit 6da21a6, with the sampler core alone extracted, the transfers from vdd moved by 0.1 dB or less and the rejection of vdda improved by 0.6 to 1.7 dB. The split of the vdd coupling between the n-wells and the gate drivers comes from copies of the hold-mode deck run outside the project with those supplies separated, on commit e4a2d43, whose buffer is the earlier one and whose hold node is the same.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Transfer (dB)
     - Frequency
     - ss_cold
     - tt
     - ff_hot
   * - Hold, from vdd
     - 100 kHz
     - -35.9
     - -35.1
     - -34.2
   * - Hold, from vdd
     - 1 MHz
     - -36.0
     - -35.2
     - -34.2
   * - Hold, from vdd
     - 10 MHz
     - -37.2
     - -35.9
     - -34.6
   * - Hold, from vdda
     - 100 kHz
     - -44.6
     - -44.0
     - -43.0
   * - Hold, from vdda
     - 1 MHz
     - -45.0
     - -44.2
     - -43.1
   * - Hold, from vdda
     - 100 MHz
     - -32.3
     - -31.9
     - -31.5
   * - Track, from vdd
     - 1 MHz
     - -56.1
     - -56.8
     - -57.1
   * - Track, from vdd
     - 10 MHz
     - -41.5
     - -41.1
     - -40.5
   * - Track, from vdda
     - 1 MHz
     - -60.8
     - -61.9
     - -62.1
   * - Track, from vdda
     - 100 MHz
     - -32.2
     - -31.9
     - -31.5

Below about 10 kHz the hold figures follow the leakage of a node that is held for good (-26.3 dB from vdd at 1 kHz at ff_hot), which a hold of 600 ns never reaches. The worst track figures over 1 kHz to 100 MHz are -39.8 dB from vdd, near 10 MHz, and -31.5 dB from vdda, at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Ripple at 1 MHz (mV peak)
     - ss_cold
     - tt
     - ff_hot
   * - on vdd, moving vout by 0.39 mV (0.5 LSB) in hold
     - 24.5
     - 22.4
     - 20.1
   * - on vdd, keeping every held value within 0.39 mV of its sample
     - 12.9
     - 11.8
     - 10.6
   * - on vdda, moving vout by 0.39 mV in hold
     - 69.9
     - 63.6
     - 55.6
   * - on vdda, keeping every held value within 0.39 mV of its sample
     - 36.8
     - 33.5
     - 29.3

The second row of each supply is the first divided by 1.90, the largest change of a 1 MHz sine over a hold of 600 ns relative to its amplitude. vdd must therefore be a quiet supply for the switch and its clock, decoupled at the macro and not shared with switching logic, with its ripple below 10 mV peak near 1 MHz. vdda must also be decoupled at the macro. Its rejection falls to -31.5 dB at 100 MHz, so 10 mV of ripple there moves vout by about 0.27 mV while the converter samples it.

What changed at 1.2 V
---------------------

The classic dummy-compensated transmission gate is usually shown near 2 V in older 180 nm designs, where the NMOS and PMOS thresholds add to well under the supply and the on-resistance of the gate is nearly flat over the input. At 1.2 V on SG13G2 the thresholds, raised by body effect and at -40 C, add to about the supply. The sections below give what this changes and the choice made for each.

On-resistance dead zone
~~~~~~~~~~~~~~~~~~~~~~~

Near mid-rail both devices of the gate approach threshold and the on-resistance peaks, worst at ss_cold and 1.14 V. During track, C_H follows the input through this resistance, so the held value lags the input by an amount that depends on the input. With the near-Nyquist test tone the error appears mainly as its third harmonic. The model integrates the source resistance into C_in and the measured R_on between C_in and C_H and reads each sample at the end of hold. The on switch's channel charge moves with the input as the NMOS turns off and the PMOS turns on, and is drawn through the source. It adds about 0.21 pF of swing to the two node capacitances at tt, which the model carries as C_in and C_H against input and which costs about 1.3 dB at tt. With it, the model's 64-point SFDR agrees with the transistors' within 0.4 dB at tt and ss_cold (spectrum record).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - R_on peak (Ohm)
     - 260 at 0.58 V
     - 113 at 0.57 V
     - 82.3 at 0.47 V
   * - R_on least (Ohm)
     - 46.5
     - 49.2
     - 47.4
   * - SFDR of the model (dB)
     - 55.3 (H3)
     - 64.8 (H3)
     - 71.8 (H3)
   * - SFDR of the model with the tracking error alone (dB)
     - 55.3 (H3)
     - 64.8 (H3)
     - 71.8 (H3)

R_on is measured in DC with 1 mV across the gate of the extracted core, and every figure of this table comes from the ``make plots`` model runs. The tracking error alone sets the SFDR at every corner, and pedestal, droop, feedthrough and the buffer's transfer move it by 0.03 dB or less.

Closing the dead zone needs wide switches. The hold leakage at ff_hot is mostly gate tunnelling of the dummies, which are on for the whole hold, and it grows with the same gate area that sets the conductance at mid-rail. The product of the R_on peak and the droop is therefore nearly fixed. The switch screen (switch screen record) built 110 gates as the tgate block writes them, scaled C_H of each to 0.45 mV of droop, and found the tracking spur at ss_cold between -56.0 and -58.1 dBc for every NMOS option at its best PMOS option. The 62 dB row is out of reach at ss_cold by about 4 to 6 dB on that estimate, while tt and ff_hot meet it.

.. figure:: plots/ron.png
   :width: 640

   On-resistance of the gate against input at the three corners, from the extracted core. Drawn by scripts/plots.tcl (``make plots``) from the model runs.

.. figure:: plots/spectrum_ss_cold.png
   :width: 640

   Spectrum of the model's 1024 held samples at ss_cold, tone at bin 509 (497 kHz), 0.8 Vpp. Levels below -160 dBc are drawn at -160 dBc. Drawn by scripts/plots.tcl (``make plots``) from the model run at ss_cold.

.. figure:: plots/spectrum_tt.png
   :width: 640

   The same spectrum at tt. Drawn by scripts/plots.tcl (``make plots``) from the model run at tt.

Finger width
~~~~~~~~~~~~

Near threshold the sg13_lv conductance per um depends on the finger width. A 1.25 um NMOS finger conducts about 40 % less per um at mid-rail at ss_cold than a 10 um finger, and a single PMOS finger wider than about 10 um conducts far less than the same width in 4.5 um fingers. The first-cut gate, four 1.25 um NMOS and eight 4.5 um PMOS fingers, peaked at 1415 Ohm at 0.55 V at ss_cold, against 940 Ohm predicted from 10 um fingers. Because the leakage follows the conductance, wide fingers move a gate along the trade between R_on and droop rather than past it. The gate is therefore sized from candidates simulated as instantiated, and uses two 10 um main NMOS fingers and twenty-four 4.5 um main PMOS fingers at L = 0.25 um. These figures come from the switch screen record and the design failures (section Switch screen per um of a wide finger).

Dummy ratio and C_in
~~~~~~~~~~~~~~~~~~~~

Each dummy is exactly half its main device. One 10 um NMOS dummy finger serves the two main NMOS fingers, and twelve 4.5 um PMOS dummy fingers serve the twenty-four main PMOS fingers, all of the same width and length. The dummies are shorted on the hold node and driven by ph2 and ph2b. Half-width dummies cancel only if the main device's channel charge splits evenly between its two ends. With the 1 kOhm source alone the input node is a few tens of fF, so during the turn-off most of the charge would land on C_H. C_in, 34 cap_cmim cells matched to C_H in a common-centroid array, makes the split even by symmetry at any edge rate.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Input (V)
     - Pedestal with C_in (mV)
     - Pedestal without C_in (mV)
   * - 0.2
     - 0.0563
     - 2.2496
   * - 0.6
     - 0.009
     - 0.8924
   * - 1.0
     - -0.021
     - 7.627

This table is taken from the record of the pedestal with and without C_in, made by ``make cin-record`` with the pedestal bench at ff_hot on the schematic. The input settles through the 1 kOhm source into C_in with a time constant near 8.6 ns (design failures, section Droop read before the input settled), which is short against the 400 ns of track.

Hold capacitor
~~~~~~~~~~~~~~

C_H is 34 cap_cmim cells of 12.8 um square, 8.43 pF at typical. It is sized against the droop row. The switch screen scales it so that the worst hold leakage at ff_hot, 5.67 nA with the hold at 0.2 V and vdd at 1.26 V, gives 0.45 mV over 600 ns with the cells at their bcs value. The tracking spur scales with C_H and the droop with its inverse, so C_H moves the design along the same trade as the switch width. Thirty cells in place of 34 gain about 1 dB at ss_cold and raise the droop to 0.46 mV (first SFDR attempt), which the design does not take. A larger C_H would lower the sampled kT/C noise, but that part of the noise row is already small. The noise bench gives it at the hold node in track as 20.0 uVrms at ss_cold, 22.4 uVrms at tt and 24.8 uVrms at ff_hot (extracted, ``signoff sim`` of the noise bench on commit 6da21a6), and the buffer in hold gives the rest (Output noise above).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Hold node capacitance, cells with device and wiring loads (pF)
     - ss_cold
     - tt
     - ff_hot
   * - C_H side
     - 9.72
     - 8.90
     - 8.07
   * - C_in side
     - 9.55
     - 8.73
     - 7.91

These capacitances are measured at 1 MHz in track with the input at 0.6 V by the model bench (``make plots`` model runs).

.. figure:: plots/droop.png
   :width: 640

   Droop over 600 ns against the held value, with the input at 0.2 V and at 1.0 V, from the hold-node leakage of the extracted core that the model uses at each corner (switch supply at the corner's value). Drawn by scripts/plots.tcl (``make plots``) from the model runs.

Phase timing at 1.2 V
~~~~~~~~~~~~~~~~~~~~~

The phases are those of the classic gate. The main devices turn off together on ph1 and ph1b, and each dummy turns on with ph2 or ph2b only after its main device is off, so it draws its charge from the hold node alone. What the 1.2 V design adds is the end of the output window. During hold C_in follows the input while C_H keeps the sample, and when the main switch turns on at the next track the two share their charge through it. This is why vout is valid only until clk rises, as the phase timing table gives it.

Layout
------

Every block is drawn with Magic Tcl from the kit's device generators, by a script of its own that takes its sizes from the block's netlist, and the top cell is assembled from the blocks' layouts by one more script.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 48

   * - Block
     - Size (um)
     - Area (um2)
     - Matching
   * - sampler
     - 313 by 65
     - 20,238
     - switch fingers in two rows, every dummy between two main fingers, 68 capacitor cells in rows vin, hold, hold, vin with vss-tied TopMetal1 between hold and vin rows
   * - buffer
     - 108 by 117
     - 12,566
     - input pair A B B A A B B A with a shorted dummy at each end, mirror interdigitated, tail and output-source units in one row, Miller and output capacitors in one array of ten 18.2 um units
   * - bias
     - 63 by 28
     - 1,789
     - 1 to 4 NMOS pair as B B A B B between dummies, the 85-square rppd as five equal segments, mirror units side by side
   * - enable
     - 60 by 30
     - 1,791
     - cross-coupled loads side by side in one orientation, and the pull-downs likewise, the detector's load stack in one row
   * - nonoverlap
     - 45 by 12.5
     - 561
     - both delay chains of the same cells in one orientation at one pitch, side by side, the clock gate beside the clk and en pins
   * - quellis_th
     - 387.5 by 210.1
     - 81,427
     - the macro: hold one straight Metal4 run from the switch to the buffer's input, away from the phase lines; vdd, vdda and vss rings

Areas are the sign-off's LVS figures. The sampler lies along the south side with its capacitor array to the east, and the buffer, turned over, above its switch, so that hold runs straight up 67.5 um from the switch to the buffer's positive input. The clock generator sits west of the sampler, and the bias and enable block in a column east of the buffer. The supplies run in three 2 um rings, vdd inside and vss at the edge, with their horizontal sides on Metal3 and their vertical sides on Metal4. The pins are listed in Ports, each a strip of its layer ending on the macro's edge, and vss is the outer ring itself. The LEF abstract, written by Magic, holds the pins and covers every other shape with obstruction.

.. figure:: quellis_th_layout.png
   :width: 640

   The macro quellis_th, with the sampler along the bottom, the buffer above its switch, the clock generator to the west and the bias and enable block east of the buffer.

.. figure:: sampler_layout.png
   :width: 640

   The sampler core. Drawn by ``make layout-plot`` from the layout that ``make layout`` builds.

.. figure:: buffer_layout.png
   :width: 480

   The buffer, with the input pair and the current-source row in the n-well at the top left, the output device at the bottom and the capacitor array on the right.

.. figure:: bias_layout.png
   :width: 480

   The bias, with the PMOS row and the start-up pull-down stack in the n-well, the NMOS pair below and the resistor segments on the right.

.. figure:: enable_layout.png
   :width: 480

   The enable block, with the en inverter and the level shifter on the left and the vdd detector's load stack on the right.

.. figure:: nonoverlap_layout.png
   :width: 640

   The clock generator, with the clock gate at the west end beside clk and en, the two delay chains in the middle and the output buffers for p1 and p2 at the east end.
