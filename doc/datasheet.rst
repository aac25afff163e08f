Quellis track-and-hold
======================

Quellis is a buffered track-and-hold for the input of a microcontroller's 10-bit, 1 MS/s SAR ADC on IHP SG13G2. A dummy-compensated CMOS transmission gate on sg13_lv devices samples the input onto a cap_cmim hold capacitor C_H. A matched cap_cmim C_in on the input side of the gate makes the channel charge of the switch split evenly, so half-width dummies cancel it. A two-stage Miller op-amp on sg13_hv devices, in unity gain from the 3.3 V supply, drives the converter's 1 pF sampling capacitor. A non-overlapping clock generator derives the switch and dummy phases from the converter's sample clock, and a beta-multiplier biases the buffer. An enable block shifts the power-down input en into the 3.3 V domain, and with en low the IP draws only leakage. There is no trim, so every figure below is untrimmed.

The sampler core (switch, dummies, clock drivers, C_H and C_in) is drawn and every whole-circuit figure simulates its extracted layout. The clock generator, enable block, buffer and bias are simulated as schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Pin
     - Type
     - Function
   * - vin
     - analog input
     - Signal, 0.2 to 1.0 V, from a source of 1 kOhm. C_in, the input-side twin of C_H, is placed on this pin inside the core.
   * - clk
     - digital input
     - Sample clock from the converter's controller, 0 to vdd. High is track and low is hold. The sample is taken on the falling edge.
   * - en
     - digital input
     - Enable from the converter's controller, 0 to vdd. High for operation, low for power-down.
   * - vout
     - analog output
     - Held value through the buffer. It drives the next stage's 1 pF sampling capacitor. At vss in power-down.
   * - vdd
     - supply
     - Switch and clock supply, 1.14 to 1.26 V.
   * - vdda
     - supply
     - Buffer and bias supply, 3.0 to 3.6 V.
   * - vss
     - ground
     - Common ground and substrate.

The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (ss devices, 1.14 V, 3.0 V, -40 C, wcs passives) and ff_hot (ff devices, 1.26 V, 3.6 V, 85 C, bcs passives). Every testbench feeds the input through 1 kOhm with 1 ns edges, drives clk from a kit inverter (sg13g2_inv_1) and loads vout with a 1 pF cap_cmim.

Phase timing
------------

The sample is taken when ph1, the main NMOS gate, falls. The dummies turn on only after their main devices are off and then take their channel charge from the hold node alone. Between the main switch turning off and the dummies turning on, the hold node carries the uncancelled charge, and the pedestal is therefore measured at the output 100 ns into hold, once the buffer has recovered. When clk rises, the main switch turns on and C_in and C_H share their charge, so vout moves by tens of millivolts within 5 ns. The next stage must therefore sample vout only between 100 ns into hold and the rising edge of clk, and its sampling switch must be fully open before that edge at every corner.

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
     - 0.284
     - 0.367
     - 0.484
     - ns
   * - Non-overlap, shortest gap between a main device and its dummy
     - at least 1
     - 1.76
     - 1.77
     - 1.77
     - ns
   * - Non-overlap, longest such gap
     - at most 3
     - 1.78
     - 1.79
     - 1.79
     - ns
   * - Crossing of ph1 and ph1b
     - at most 20
     - 2.58
     - 2.94
     - 7.19
     - ps
   * - Slowest switch gate edge, 10 to 90 %, at tt
     - at most 150
     -
     - 77.5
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
     - 13.9
     - 20.0
     - 28.7
     - mV

The gate timing is measured at the switch gates with the extracted core as their load (bench phases), and the output step by the function bench. Both are extracted figures from the signoff run in CI on commit 9452ee0.

vdd must come up before any input is applied, and the input must stay below vdd + 0.3 V. An input present while vdd is off forward-biases the drains of the switch PMOS into their n-well. With 1.0 V through 1 kOhm and vdd held at zero, the startup bench of the same run measures a peak of 137 uA into vdd at ss_cold, 203 uA at tt and 295 uA at ff_hot (extracted). vdda comes up first (Power-down below).

Power-down
----------

With en low the bias and the buffer carry no current and vout is pulled to vss. Bias pulls vbp to vdda, which turns off every PMOS current source of bias and buffer, and holds vbn and the start-up node at vss, with the start-up device's source opened by a series switch. The buffer's second-stage gate and its output go to vss. The clock may keep running: the sampler still tracks and holds, and with clk stopped it draws only leakage. When en rises, the beta-multiplier starts as at power-up, because its start-up device is already on, and the buffer slews from 0 V to the held value.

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
     - the same, leakage only with clk stopped

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (powerdown and startup benches, worse of 0.2 and 1.0 V in)
     - Limit
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Current of vdd and vdda together with en low, clk held high or low (pd_current)
     - 1
     - 0.059
     - 0.070
     - 0.272
     - uA
   * - Wake, en rising in track to vout within 0.5 mV of its final value (wake_time)
     - 2
     - 0.303
     - 0.211
     - 0.140
     - us
   * - Held value's shift when en rises in hold
     - none
     - 2.7
     - 3.2
     - 4.0
     - mV
   * - vdda current with vdd absent, after a 1 us and a 100 us vdda ramp (vdda_only_current)
     - 1
     - 0.019
     - 0.026
     - 0.035
     - uA
   * - Power of both supplies at 1 MS/s with en high, for comparison
     -
     -
     - 336
     -
     - uW

These figures are from ``signoff sim`` of the powerdown and startup benches at each corner, with the sampler core extracted and the other blocks as schematics, and the signoff run in CI on commit 9452ee0 gave the same figures. The model bench of that run measures the wake time on the same circuit as 0.304 us at ss_cold, 0.212 us at tt and 0.142 us at ff_hot. At ff_hot 0.21 uA of the power-down current is drawn from vdd by the sampler and its clock logic, which stay powered. The enable block's vdd detector draws 32 to 82 nA from vdda over the corners, in operation and in power-down.

The first valid sample after en rises is the one whose track phase begins after the wake time. When en rises during hold, the buffer's input pair wakes with the hold node floating, and its gate overlap moves the held value by 2 to 4 mV, as the table shows, so that sample must be discarded. The model keeps its output unknown until the first track that begins after the wake time has ended.

Power up vdda first, then vdd, then the input. While vdda is up and vdd is not, en and its complement are both low, and a vdd-present detector in the enable block holds the IP in power-down. After a 1 us vdda ramp the detector draws up to 1.1 uA from vdda for about 10 us while it charges (ff_hot), and then the settled figure of the table. The startup bench runs this order at both ramps with en tied to vdd, and a record over 20 mismatch seeds at tt and ff_hot (doc/records/off_state_seeds.rst, ``make off-state-seeds``) shows the off state in every seed.

Electrical characteristics
--------------------------

Min and Max are the least and greatest figure over the three corners and, where a row asks for them, over both ends of the switch supply and the input levels. Typ is the figure at tt. Each row names its source. Extracted means the whole circuit with the sampler core from its extracted layout (Magic, capacitance only) and the other blocks as schematics. Schematic means a testbench in which no drawn block takes part. Model means the real-number SystemVerilog model, whose parameters come from runs of the same extracted circuit at the same corner. The runs are the signoff run of the configurations quellis and sampler in CI on commit 9452ee0, with the enable block and the power-down devices in place.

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
     - 0.0429
     - 0.0530
     - 0.109
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Pedestal at the hold node of the core alone (sampler configuration)
     - 1.5
     - 0.0441
     - 0.0532
     - 0.114
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Pedestal mean plus and minus three sigma, 40 seeds at vdd 1.14 V, at 0.2, 0.6 and 1.0 V
     - -3 to 3
     - -0.117
     - -0.073 to 0.158
     - 0.173
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Settling 250 ns after a 0.8 V step in track
     - 0.5
     - 0.0097
     - 0.0413
     - 0.0859
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Droop over 600 ns, input at the far end of the range, vdd 1.14 and 1.26 V
     - 0.5
     - 0.0088
     - 0.0431
     - 0.411
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Held value moved by a 0.8 V input step 5 ns into hold (project row feedthrough)
     - 1.94
     - 1.17
     - 1.29
     - 1.42
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Buffer phase margin with 1 pF, worst of 0.2, 0.6 and 1.0 V out
     - at least 55
     - 79.9
     - 82.2
     - 84.4
     - deg
     - schematic
     - signoff run, CI on 9452ee0
   * - Bias start-up time after the supply reaches 90 %
     - 10
     - 0.096
     - 0.273
     - 0.446
     - us
     - extracted
     - signoff run, CI on 9452ee0
   * - Bias reference current at the end of start-up
     - at least 1
     - 3.83
     - 5.07
     - 6.77
     - uA
     - extracted
     - signoff run, CI on 9452ee0
   * - Output noise, sampled kT/C and buffer, estimate from .noise
     - 150
     - 96.6
     - 113
     - 130
     - uVrms
     - extracted
     - signoff run, CI on 9452ee0
   * - SFDR, 497 kHz, 0.8 Vpp, 1024 points
     - at least 62 (stretch 68)
     - 55.3
     - 64.8
     - 71.8
     - dB
     - model
     - signoff run, CI on 9452ee0
   * - SFDR at tt and ff_hot (project row sfdr_typical_fast)
     - at least 62
     - 64.8
     - 64.8
     - 71.8
     - dB
     - model
     - signoff run, CI on 9452ee0
   * - Power of both supplies at 1 MS/s, tt
     - 480
     -
     - 336
     -
     - uW
     - extracted
     - signoff run, CI on 9452ee0
   * - Model pedestal against a fresh transistor run at 0.3, 0.5, 0.7 and 0.9 V
     - 0.3
     - 0.0104
     - 0.0127
     - 0.0153
     - mV
     - model against extracted
     - signoff run, CI on 9452ee0
   * - Held output against input, nine levels, tt (function_tt)
     - 3
     -
     - 1.22
     -
     - mV
     - extracted
     - signoff run, CI on 9452ee0
   * - Held output against input, nine levels, every corner
     - 3
     - 1.07
     - 1.22
     - 1.73
     - mV
     - extracted
     - signoff run, CI on 9452ee0

A limit without "at least" is a maximum. The phase timing rows of the project are given in the phase timing table above.

Every row is met except SFDR at ss_cold, which reaches 55.3 dB against 62 dB. The row stands in the pending list as out of reach. Analysis bounds the tracking spur at ss_cold for every switch screened that meets the droop row (see On-resistance dead zone below), and three recorded attempts on the switch and C_H (doc/records/attempts, made by ``make attempt-N``), each run through the model at every corner and through the droop and pedestal benches at ff_hot on the extracted core, confirm it.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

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

The power row is judged at tt alone. The function bench of the same run prints 231 uW at ss_cold and 489 uW at ff_hot (vdda 3.6 V), which no row judges.

.. figure:: plots/pedestal.png
   :width: 640

   Pedestal against input at the three corners. The lines are the model's table at the hold node (five levels). The squares are at the output, filled from a fresh transistor run and open from the model, at inputs between the table points. Drawn by scripts/plots.tcl (``make plots``) from the model runs.

.. figure:: plots/loop_gain.png
   :width: 640

   Loop gain of the buffer with its 1 pF load at tt, by series injection at the inverting input, at 0.2, 0.6 and 1.0 V out (schematic). The crossover lies between 12.9 and 13.2 MHz. Drawn by scripts/plots.tcl (``make plots``) from the loop bench at tt.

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

C_H is 34 cap_cmim cells of 12.8 um square, 8.43 pF at typical. It is sized against the droop row. The switch screen scales it so that the worst hold leakage at ff_hot, 5.67 nA with the hold at 0.2 V and vdd at 1.26 V, gives 0.45 mV over 600 ns with the cells at their bcs value. The tracking spur scales with C_H and the droop with its inverse, so C_H moves the design along the same trade as the switch width. Thirty cells in place of 34 gain about 1 dB at ss_cold and raise the droop to 0.46 mV (first SFDR attempt), which the design does not take. A larger C_H would lower the sampled kT/C noise, but that part of the noise row is already small. The noise bench gives it at the hold node in track as 20.0 uVrms at ss_cold, 22.4 uVrms at tt and 24.8 uVrms at ff_hot (extracted, signoff run in CI on 9452ee0), and the buffer in hold gives the rest.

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

The sampler core is drawn with Magic Tcl from the kit's device generators. The switch fingers lie in two rows, NMOS and PMOS, with every dummy between two main fingers so that main device and dummy share a centroid. The 68 capacitor cells form four rows of 17 in the order vin, hold, hold, vin, with vss-tied TopMetal1 between every hold row and vin row. The core measures about 300 um by 65 um.

.. figure:: sampler_layout.png
   :width: 640

   The sampler core. Drawn by ``make layout-plot`` from the layout that ``make layout`` builds.
