# orrery-tune datasheet

orrery-tune is a fully differential second-order Butterworth low-pass filter on IHP SG13G2, built as the anti-alias stage ahead of a telemetry ADC. Its corner frequency is tuned by a 6-bit code to 300 kHz at every process corner, supply and temperature. The filter is a Tow-Thomas biquad of two Miller OTAs, eight resistor cells and cap_cmim integrating capacitors, all on the kit's 3.3 V devices.

Each resistor is an NMOS channel linearized by its own common mode. The gate node of a cell sits at the midpoint of its drain and source, set by two matched rhigh legs, plus a control voltage V_c made by a tuning current injected into the node. The channel current is then linear in the signal to first order, and its conductance is set by V_c alone. The tuning current is made from rhigh and rppd ratios and a replica of the cell transistor, so the code only has to absorb the spread of the channel's overdrive.

Every figure below names the run that made it and is tagged schematic, extracted or model. In this project the resistor array is drawn and extracted, and the rest of the filter is simulated from its schematics with estimated wire loads. signoff tags such mixed runs schematic, and so does this datasheet.

## Block diagram

```
                 +----------------------- R_fb, crossed -----------------------+
                 |                                                             |
                 +--------- R_Q --------+                                      |
                 |                      |                                      |
  inp/inn -R_in--+ x1 --[OTA1 with C1]--+ y1 --R_2-- x2 --[OTA2 with C2]--+----+-- outp/outn
                                          (band-pass)                         (low-pass, to the ADC)

  iref --> bias --> i_u, i_ped --> tune_dac (d5..d0) --> gate nodes m0..m3 of the eight cells
  inp/inn --> cm_sense --> vci, the common-mode reference of both OTAs and the bias replica
```

| block | function |
|---|---|
| rarray | the eight linearized cells (R_in, R_Q, R_fb and R_2 on each side), drawn as one common-centroid array |
| ota | two-stage Miller OTA with rhigh common-mode sense, used twice |
| tune_dac | 6-bit binary-weighted PMOS current DAC with pedestal, output mirrors into the four gate nodes, and the sinks that return the tuning current from the summing nodes |
| bias | reference currents for the OTAs, the DAC's unit current i_u and its pedestal i_ped |
| cm_sense | rhigh strings that take the input common mode as the reference vci |

With every cell of value R, the transfer function is

    H(s) = 1 / (s^2 R^2 C1 C2 + s R C2 + 1)

so the DC gain is 1, f0 = 1 / (2 pi R sqrt(C1 C2)) and Q = sqrt(C1 / C2) = 0.707 with C1 = 10 pF and C2 = 20 pF per side. Q rests on a capacitor ratio and the gain on a cell ratio, so only f0 is tuned.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 3.3 V supply and ground |
| inp, inn | input | differential input; the input common mode is also the outputs' common mode |
| outp, outn | output | low-pass output, drives the ADC's sampling capacitor of 2 pF per side |
| iref | input | 10 uA reference current into the pin |
| d0..d5 | input | static tuning code at VDD CMOS levels, d0 the LSB |

There is no common-mode reference pin. Both OTAs and the bias block's replica take their reference from the input common mode, sensed by two strings of sixteen rhigh segments (0.93 Mohm from each input), so the DC gain does not depend on the driver's common mode.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 125 | C |
| input common mode | 0.975 | 1.0 | 1.025 | V |
| differential input, characterized | | | 1.0 | Vppd |
| reference current into iref | | 10 | | uA |
| load per output | | 2 | | pF |
| source resistance per input | | 100 | | ohm |

The five corners of every sign-off run are tt (typical, 3.3 V, 27 C), ss_cold and ss_hot (slow devices, 3.0 V, the passives that lower the corner frequency, at -40 C and 125 C), and ff_cold and ff_hot (fast devices, 3.6 V, the passives that raise it, at -40 C and 125 C).

## Tuning

At code n each cell carries the tuning current I_cell = I_ped + n I_u, where I_u is a unit current of 10 uA x R_p / R_u (rppd over rhigh) and I_ped comes from a replica of the cell transistor. The two cells of a gate node share 2 I_cell through four rhigh legs of R_h = 1 Mohm, so the control voltage is V_c = I_cell R_h / 2. Because I_u and I_ped both flow through rhigh matched to R_h, V_c is a resistor ratio times a reference voltage, and follows the channel's threshold over process and temperature.

The cell conductance follows V_c, and the corner frequency follows the conductance. One code step moves the corner by 1.4% (ss_hot) to 4.2% (ff_cold), so the nearest code is always within half a step of 300 kHz. The nearest code depends on the corner and on the die.

| corner | nearest code | corner frequency (kHz) | error (%) | step to the neighbours (%) | nearest code of the model |
|---|---|---|---|---|---|
| tt | 23 | 303.7 | 1.24 | 2.60 and 2.65 | 23 |
| ss_cold | 24 | 297.0 | 1.01 | 2.62 and 2.66 | 25 |
| ss_hot | 47 | 299.3 | 0.24 | 1.41 and 1.44 | 48 |
| ff_cold | 11 | 294.8 | 1.74 | 4.09 and 4.20 | 12 |
| ff_hot | 24 | 301.8 | 0.61 | 2.35 and 2.40 | 24 |

The transistor figures are from the `tune` testbench in `.ci/run` of commit 9702b6b (schematic, array extracted). The last column is from `make model-sweeps` on the corner files of `make model-corners` at commit c0049b6 (model). Where the model's nearest code differs (ss_cold, ss_hot and ff_cold), the model reads a little low, so its choice is the next code up, whose transistor corner is 304.7, 303.5 and 306.9 kHz.

A code is chosen once per die. The simplest way is a trim at test: apply a 300 kHz tone and take the code whose gain is nearest to -3 dB against a 10 kHz tone. Where no trim is possible, the code for a known corner can be read from the model's sweep below. Under mismatch at tt the nearest code spread from 18 to 26 over 30 samples (`make tune-mismatch`, commit e84d82b, schematic), so a fixed code is not enough for the 3.5% tuning accuracy.

## Electrical characteristics

The table gives every row of the specification and the project's own rows, with the worst figure at each corner. A sampled row shows its worst mismatch sample, or the sigma where the row asks for it. Every row except model is from `.ci/run` of 2026-12-25 on a clean clone of commit 9702b6b (schematic, array extracted). No circuit has changed since that run. Row model is from `make model-corners` on 2026-12-25 at commit c0049b6 and compares the model with the transistors (model).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| thd | <= -55 dB | -77.1 | -76.9 | -72.8 | -68 | -72.6 | schematic | met |
| thd_gain | >= 10 dB | 24.9 |  |  |  |  | schematic | met |
| tune_error | <= 3.5 % | 1.24 | 1.01 | 0.242 | 1.74 | 0.614 | schematic | met |
| tune_step | <= 7 % | 2.65 | 2.66 | 1.44 | 4.2 | 2.4 | schematic | met |
| tune_monotonic | >= 0 % | 2.6 | 2.62 | 1.41 | 4.09 | 2.35 | schematic | met |
| offset | <= 3 mV | 1.86 |  |  |  |  | schematic | met |
| dc_gain | -0.3 to 0.3 dB | -0.139 | -0.143 | -0.122 | -0.165 | -0.165 | schematic | met |
| power | <= 3 mW | 2.18 |  |  |  |  | schematic | met |
| thd_stretch | <= -65 dB | -77.1 | -76.9 | -72.8 | -68 | -72.6 | schematic | met (stretch) |
| noise | <= 60 uVrms | 54.5 | 46.5 | 65.3 | 48.3 | 66.7 | schematic | not met (stretch) |
| function_tt | >= 35 dB | 39.9 |  |  |  |  | schematic | met |
| function | >= 35 dB | 39.9 | 40.3 | 39.9 | 40.5 | 40 | schematic | met |
| stability_dm | >= 50 deg | 74.2 | 75.7 | 71.1 | 75.3 | 70.4 | schematic | met |
| stability_cm | >= 50 deg | 71.1 | 71.6 | 55.8 | 80.7 | 64.5 | schematic | met |
| startup | <= 50 us | 0.544 | 2.51 | 0.564 | 2.04 | 1.08 | schematic | met |
| model | <= 2 % | 0.539 | 0.48 | 0.69 | 0.674 | 0.786 | model | met |
| stability_bias | >= 50 deg | 80.6 | 81.5 | 83 | 77.5 | 80.1 | schematic | met |
| bias_saturation | >= 50 mV | 212 | 93.9 | 204 | 233 | 337 | schematic | met |
| thd_mismatch | <= -55 dB |  |  |  | -57.5 |  | schematic | met |
| dc_gain_range | -0.3 to 0.3 dB | -0.0931 | -0.0917 | -0.0907 | -0.106 | -0.128 | schematic | met |

| row | conditions |
|---|---|
| thd | 1.0 Vppd differential output at 20 kHz, at the code nearest 300 kHz, Hann-windowed FFT over three periods |
| thd_gain | THD of a copy built with plain single-transistor resistors at a fixed gate voltage, tuned to the same corner, less the filter's THD |
| tune_error, tune_step, tune_monotonic | the code nearest 300 kHz by the AC -3 dB frequency, its error and the steps to both neighbours |
| offset | input-referred offset, sigma of 30 fixed-seed mismatch samples |
| dc_gain | DC gain from the source, worst of 30 mismatch samples at each corner |
| power | supply power at 3.3 V, 27 C, code 63, iref included |
| noise | differential output noise from 1 Hz to 300 kHz, estimated from .noise at the nearest code |
| function_tt, function | gain at 100 kHz less gain at 3 MHz in a transient, printed only when the 100 kHz gain is within 1 dB of unity |
| stability_dm, stability_cm | phase margin of each OTA's differential and common-mode loop, opened in place, at codes 0 and 63 |
| startup | settling of the outputs and gate nodes after a 10 us supply ramp |
| model | largest corner-frequency error of the model against the transistors over 19 codes around the nearest code |
| stability_bias | phase margin of the bias block's loops, opened in place |
| bias_saturation | least V_ds less V_dsat of the bias block's amplifiers and converters |
| thd_mismatch | THD of ten mismatch samples at ff_cold, each at its own nearest code |
| dc_gain_range | DC gain with the input common mode at 0.975 V and 1.025 V |

The drawn array's own configuration passed DRC and LVS in the same CI run, and its row cell_ratio (conductance ratio of each input cell to its feedback cell, 30 samples at each corner, extracted) was within -0.132 to +0.039 dB against +-0.3 dB.

## Distortion, offset and mismatch

THD is mainly HD3 in the nominal circuit (HD3 -77.1 dB and HD2 -115.9 dB at tt, plotted below). Under mismatch, HD2 from the cells' own mismatch dominates. Over 30 fixed-seed samples at each corner (`make thd-mismatch`, commit e84d82b, schematic), the worst THD is:

| corner | nominal (dB) | worst sample (dB) | worst HD2 (dB) | worst HD3 (dB) | samples above -65 dB |
|---|---|---|---|---|---|
| tt | -77.1 | -61.0 | -61.2 | -74.1 | 5 of 30 |
| ss_cold | -76.9 | -59.7 | -59.8 | -72.5 | 7 of 30 |
| ss_hot | -72.8 | -65.6 | -66.5 | -72.6 | 0 of 30 |
| ff_cold | -68.0 | -57.5 | -57.8 | -65.1 | 14 of 30 |
| ff_hot | -72.6 | -63.1 | -63.7 | -71.9 | 1 of 30 |

Every sample meets -55 dB. The input-referred offset sigma is 1.86 mV at tt before any trim, and the DC gain stays within -0.165 dB over 30 samples at each corner (the results table).

The tuning path was run under mismatch with 30 samples at tt and ff_cold (`make tune-mismatch`, commit e84d82b, schematic). The nearest code spread from 18 to 26 at tt and 8 to 14 at ff_cold, the worst error of the nearest code was 1.35% and 1.95%, and the steps to the neighbours stayed between 2.44% and 4.55%. The DNL of the current into a gate node was within -0.38 to +0.41 LSB, and every sample was monotonic around its nearest code.

At the crossings that the ranges allow beyond the five corners (fast and hot at 3.0 V, and each process with the passives of the opposite side, `make crossings`, commit e84d82b, schematic), every row held. The least margins were the common-mode phase margin at 55.7 deg and the bias block's saturation margin at 122 mV. The tables of all three runs are in `doc/runs.md`.

## Power, noise and area

| figure | value | condition | run |
|---|---|---|---|
| supply power | 2.18 mW | 3.3 V, 27 C, code 63, iref included | `.ci/run` of 9702b6b, schematic |
| output noise, 1 Hz to 300 kHz | 54.5 uVrms | tt, nearest code | same |
| output noise, worst corner | 66.7 uVrms | ff_hot | same |
| resistor array | 213.3 um by 110.3 um, 23546 um^2 | drawn with dummies and tie ring | same, extracted |

The noise is an estimate from .noise, since the filter is continuous-time. Only the resistor array is drawn. The integrating capacitors alone take 24 cap_cmim units of 40.82 um by 40.82 um (40000 um^2), and the OTAs, DAC and bias block are not drawn yet.

## Real-number model

`model/orrery_tune.sv` is a real-number SystemVerilog model of the filter for chip simulation. It models the linear filter at one corner: corner frequency against code, the OTAs' finite bandwidth, DC gain and offset. It does not model distortion, noise, supply, start-up or mismatch.

| port | type | description |
|---|---|---|
| vinp, vinn | input real | input voltages, V |
| d | input logic [5:0] | tuning code, d[0] the LSB |
| voutp, voutn | output real | output voltages, V |

The model updates itself every STEP seconds (parameter, 5 ns by default, at most 20 ns and a whole number of picoseconds), so it needs no clock. Its corner comes from the package `orrery_tune_corner`, which is compiled ahead of it. The files `model/corners/tt.sv`, `ss_cold.sv`, `ss_hot.sv`, `ff_cold.sv` and `ff_hot.sv` hold that package for the five corners. They are written by the `model` bench from its block runs and copied by `make model-corners`.

    iverilog -g2012 -o sim.vvp model/corners/tt.sv model/orrery_tune.sv your_testbench.sv

| parameter | unit | meaning |
|---|---|---|
| I_PEDESTAL | A | tuning current per cell at code 0 |
| I_STEP | A | tuning current added per code |
| R_GATE | ohm | each rhigh leg from a cell end to its gate node |
| K | A/V^2 | channel conductance per volt of overdrive |
| V_T | V | control voltage at which the channel turns on |
| SLOPE | V | weak-inversion slope of the overdrive |
| THETA | 1/V | bend of the conductance with overdrive (negative where it rises faster than linear) |
| C_IN | F | capacitance across an input or feedback cell (negative, a lag) |
| C_Q | F | capacitance across a damping or second-input cell |
| C1, C2 | F | integrating capacitors per side |
| W_T1, W_T2 | rad/s | unity-gain frequency of each OTA in place |
| GAIN | V/V | DC gain |
| OFFSET | V | input-referred offset |

At code n the control voltage is V_c = (I_PEDESTAL + n I_STEP) R_GATE / 2. The channel conductance is

    G = K D / (1 + THETA D),   D = 2 SLOPE ln(1 + exp((V_c - V_T) / (2 SLOPE)))

where D is the overdrive, taken smoothly from weak to strong inversion. An input or feedback cell is Y_in = G + s C_IN in the differential signal, because the rhigh legs on its gate node carry currents that cancel between the two summing nodes. A damping or second-input cell keeps its legs, Y_q = G + 1 / (2 R_GATE) + s C_Q. Each OTA is an integrator of unity-gain frequency W_T. In the differential half-circuit, with u = GAIN (vin + OFFSET):

    x1:  Y_in (u - e1) + Y_q (y1 - e1) + Y_in (-y2 - e1) + s C1 (y1 - e1) = 0
    x2:  Y_q (y1 - e2) + s C2 (y2 - e2) = 0
    s y1 = -W_T1 e1,   s y2 = -W_T2 e2

The output is voutp - voutn = y2, around the input common mode. The model steps these four equations with the trapezoidal rule and recomputes its matrices when the code changes.

A code with an X or Z bit drives both outputs to NaN, holds the state and reports an $error once. The next known code returns the outputs to numbers. An input common mode outside 0.975 V to 1.025 V, or a differential input beyond 0.5 V peak, gives one $warning for each excursion, and the model goes on.

The `model` bench fits these parameters at each corner. Its block runs hold the bias block, the DAC and the array with every cell end at 1.0 V, and read the tuning current, the control voltage, the cell conductance at 1 kHz and the capacitance across the cells at 300 kHz at 17 codes. The input and feedback pairs are driven in opposition, which holds their gate nodes still as the filter does. One capacitor unit is read alone. The law above is fitted to the conductances. The whole filter then runs at 19 codes around the code that the block runs predict, and gives each OTA's gain in place (W_T from the imaginary part of its inverse at 300 kHz), the DC gain from the pins at 1 Hz and the offset. The bench runs the model in Icarus Verilog at every code where the transistors ran, and prints the largest difference of the corner frequencies as fc_error_pct. Row model requires at most 2% at every corner.

| corner | transistors' nearest code | transistors (kHz) | model (kHz) | fc_error_pct, worst of 19 codes | W_T1 (MHz) | I_STEP (nA) |
|---|---|---|---|---|---|---|
| tt | 25 | 296.92 | 295.80 | 0.60 | 22.9 | 16.71 |
| ss_cold | 27 | 297.20 | 296.21 | 0.58 | 24.1 | 17.03 |
| ss_hot | 51 | 298.32 | 296.25 | 0.70 | 16.0 | 25.65 |
| ff_cold | 14 | 305.29 | 304.27 | 0.69 | 31.0 | 12.54 |
| ff_hot | 27 | 301.24 | 299.48 | 0.69 | 20.5 | 18.89 |

The table is from `make model-corners` on 2026-12-25 at commit c0049b6 (model against schematic with the array extracted). The model reads 0.3% to 0.7% low at the nearest code. The planted fault `dac_bit2_gate`, which wires bit 2's steering switch to d3, moved fc_error_pct at tt from 0.54% to 9.65% (`signoff sim` on a patched copy, commit c0049b6), since the model assumes binary weights.

Over all 64 codes the model gives (`make model-sweeps`, the corner files of the run above, model):

| corner | code 0 (kHz) | code 63 (kHz) | nearest code | its error (%) | largest step (%) | least step (%) |
|---|---|---|---|---|---|---|
| tt | 120.1 | 613.1 | 26 | 1.19 | 4.98 | 1.46 |
| ss_cold | 114.1 | 602.7 | 27 | 1.26 | 4.87 | 1.57 |
| ss_hot | 94.3 | 347.1 | 52 | 0.15 | 3.65 | 1.24 |
| ff_cold | 152.6 | 1034.1 | 14 | 1.43 | 6.09 | 1.69 |
| ff_hot | 122.9 | 559.0 | 27 | 0.17 | 4.63 | 1.32 |

The corner frequency rises with every code at every corner. The largest step is from code 0 to code 1 and stays under 7%, and the least is from code 62 to 63.

`make model` runs the self-checking testbench `model/orrery_tune_tb.sv` on every corner file and on a test corner. It checks the corner frequency from tones at seven codes against |H(jw)| solved from the same parameters, the DC gain, the offset, the output common mode, a corner frequency rising over all 64 codes, and NaN outputs for X and Z bits, and prints PASS or the failed checks.

## Plots

![frequency response](response.png)

![corner frequency against code](corner_vs_code.png)

![THD spectrum](thd_spectrum.png)

![resistor array layout](rarray_layout.png)

The frequency response (codes 14, 23 and 32 at tt) and the transistor points of the corner-frequency plot are from the `model` bench in `make model-corners` at commit c0049b6 (schematic, array extracted), and the model's lines from `make model-sweeps` on the corner files of that run (model). The THD spectrum is the `thd` testbench's record at tt in `.ci/run` of commit 9702b6b (schematic, array extracted). The layout plot is the array's GDS from `make layout`. `make plots` draws the first three from a run folder with the `model` and `thd` benches and the model sweeps, and `make layout-png` the last.

## Known limits

- The output noise stretch goal of 60 uVrms is missed at ss_hot (65.3 uVrms) and ff_hot (66.7 uVrms). The cells' channel noise and OTA1's input pair lead, and the integrated noise falls only as the square root of the integrating capacitance, so meeting it at 125 C would take about a quarter more capacitance and cell conductance.
- The THD stretch goal of -65 dB is met by every corner of the nominal circuit but missed by about half of the mismatch samples at ff_cold. The HD2 comes from a 20 kHz common-mode tone of up to 2.4 mV on the summing nodes, a sum of many small cell mismatches.
- The code must be trimmed per die. A fixed code per corner does not hold 3.5% under mismatch.
- Only the resistor array is drawn. The OTAs, DAC, bias block, capacitors and top-level wiring are simulated from their schematics with estimated wire loads.
- The model is linear and covers one corner per compile. It has no distortion, noise, supply dependence, start-up or mismatch, and its DC gain and offset are the nominal circuit's.
- The input common mode is characterized from 0.975 V to 1.025 V. Outside that range the DC gain is not specified, and the model warns.
