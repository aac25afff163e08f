# Quellis

Quellis is a buffered track-and-hold for the input of a microcontroller's 10-bit, 1 MS/s SAR ADC on IHP SG13G2. A dummy-compensated CMOS transmission gate on sg13_lv devices samples the input onto a cap_cmim hold capacitor C_H. A matched cap_cmim C_in on the input side of the gate makes the switch's channel charge split evenly, so the half-width dummies cancel it whatever the edge rate. A two-stage Miller op-amp on sg13_hv devices, in unity gain from the 3.3 V supply, drives the converter's 1 pF sampling capacitor. A non-overlapping clock generator turns the converter's sample clock into the switch and dummy phases, and a beta-multiplier biases the buffer. The pedestal is untrimmed.

## Block diagram

```
               vdd 1.2 V                                                vdda 3.3 V
                  |                                                          |
clk ->[nonoverlap]-p1,p2->+---------------- sampler ----------------+  [bias]-vbp-+
                          |  [clkdrv]-ph1 ph1b ph2 ph2b-+            |             |
vin --------------------------------------------[tgate]-+-- hold ----+->[buffer +]-+-> vout -> 1 pF
                          |                             |            |   (- tied to vout)
                          |            [chold: C_in | C_H]           |
                          +------------------------------------------+
```

| Block | File | Devices | Ports |
|---|---|---|---|
| nonoverlap | blocks/nonoverlap.spice | sg13_lv | clk p1 p2 vdd vss |
| clkdrv | blocks/clkdrv.spice | sg13_lv | p1 p2 ph1 ph1b ph2 ph2b vdd vss |
| tgate | blocks/tgate.spice | sg13_lv | vin hold ph1 ph1b ph2 ph2b vdd vss |
| chold | blocks/chold.spice | cap_cmim | vin hold vss |
| sampler | blocks/sampler.spice | the three above | vin hold p1 p2 vdd vss |
| buffer | blocks/buffer.spice | sg13_hv, cap_cmim, rppd | inp inn out vbp vdda vss |
| bias | blocks/bias.spice | sg13_hv, rppd | vbp vdda vss |
| quellis_th | blocks/quellis_th.spice | the blocks | vin clk vout vdd vdda vss |

The switch is a 5 um main NMOS and a 36 um main PMOS at L = 0.25 um, as repeated single-finger instances, with half-width dummies on the hold side. C_H and C_in are eight 248 fF cap_cmim cells each, 1.98 pF a side. L = 0.25 um was taken from the switch screen (doc/records/switch_screen.rst, made by `make screen`). At 0.13 um the PMOS leaks four times more at ff_hot and 1.14 V, and from 0.35 um on the N dummy's gate leakage per um of width grows about as fast as the mid-rail conductance at ss_cold, so a longer channel buys nothing. The widths then trade the tracking spur at ss_cold against the droop at ff_hot. C_H does not move that trade, because the width that holds a given on-resistance spread scales with C_H. The record's last table gives the chosen switch's on-resistance spread, tracking spur estimate (-58.2 dBc at ss_cold) and droop estimate.

## Results

Every figure is from the schematic (first-cut transistors with estimated wire loads), from `signoff sim signoff/quellis.toml BENCH --corner CORNER` on the tree of this commit. Each row gives the worst corner and its figure.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| function_tt | 3 mV | 0.22 mV | tt | function |
| function | 3 mV | 0.28 mV | ff_hot | function |
| pedestal | 1.5 mV | 0.061 mV | ff_hot | pedestal |
| pedestal_3sigma | +-3 mV | -0.29 mV | ff_hot, 1.0 V | pedestal_mc, 40 seeds a level |
| settling | 0.5 mV | 0.092 mV | ss_cold | settle |
| droop | 0.5 mV | 0.433 mV | ff_hot, vdd 1.14 V | droop |
| phase_margin | 55 deg | 79.9 deg | ff_hot | loop |
| startup_time | 10 us | 0.45 us | ss_cold | startup |
| startup_current | 1 uA | 3.83 uA | ss_cold | startup |
| noise | 150 uVrms | 141 uVrms (estimate from .noise) | ff_hot | noise |
| power | 480 uW | 335 uW | tt | function |
| sfdr | 62 dB | not built (model) | | |
| model_pedestal | 0.3 mV | not built (model) | | |

The project adds its own rows on the phase timing, measured at the switch gates with the switch as their load (bench phases): sampling instant 0.47 ns at ss_cold (1 ns), non-overlap 1.77 to 1.81 ns over the corners (1 to 3 ns), ph1 against ph1b crossing 9.4 ps at ss_cold (20 ps) and gate edges 65 ps at tt (150 ps). What is not met or not built yet is listed in signoff/pending, which CI prints.

## Phase timing

| Quantity | Value |
|---|---|
| Period | 1 us. clk high for at least 400 ns (track), low for the rest (hold) |
| Sampling instant | ph1 falling at the main gates, 1 ns or less after clk falls |
| Non-overlap | a dummy turns on 1 to 3 ns after its main device turns off, and off 1 to 3 ns before it turns on |
| Output valid | vout is valid from 100 ns into hold until clk rises. The next stage's sampling switch must be fully open before that edge at every corner, because C_in and C_H share charge when the main switch closes and vout moves by tens of mV within 5 ns (function bench, edge_step_mv) |
| Power-up | vdd must come up before any input, and the input must stay below vdd + 0.3 V, or it forward-biases the switch PMOS drains into their n-well (0.26 mA into vdd at ff_hot with 1.0 V through 1 kOhm, startup bench). vdda may come up in either order |

## Use

The sign-off tool `signoff` must be installed on the machine, together with ngspice and the IHP SG13G2 kit under PDK_ROOT. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at tt and prints its figures |
| `make check` | runs the known-answer cases of the benches' own measurement scripts (tests/measure.tcl), then `signoff run` on each configuration in signoff/. This is the test command, which CI runs |
| `make screen` | the switch screen, written to doc/records/switch_screen.rst |
| `make cin-record` | the pedestal at ff_hot with and without C_in, written to doc/records/pedestal_c_in.rst |

signoff/quellis.limits.toml is an equal copy of the locked limits and is included by signoff/quellis.toml, which names the cells, benches and the planted fault. The planted fault (tests/faults/bias_startup_kick_on_vss.patch) ties the start-up device of the bias to the wrong rail, and the start-up rows must fail with it.
