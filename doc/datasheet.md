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
| dvdd | supply | 1.2 V supply of the search logic and of the level shifters' inputs |
| inp, inn | input | differential input; the input common mode is also the outputs' common mode |
| outp, outn | output | low-pass output, drives the ADC's sampling capacitor of 2 pF per side |
| iref | input | 10 uA reference current into the pin |
| clk | input | 3.6 MHz reference clock of the start-up search |
| rst_n | input | asynchronous reset of the search logic, active low |
| auto | input | high: the search sets the code after reset; low: d_in sets it |
| d_in[5:0] | input | static tuning code at dvdd levels, d_in[0] the LSB |
| c[5:0] | output | the code in use, `auto ? search : d_in`, which drives the filter through level shifters |
| done | output | high once the search has ended; the code is then held until the next reset |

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

The cell conductance follows V_c, and the corner frequency follows the conductance. One code step moves the corner by 1.4% (ss_hot) to 4.1% (ff_cold), so the nearest code is always within half a step of 300 kHz. The nearest code depends on the corner and on the die.

| corner | nearest code | corner frequency (kHz) | error (%) | step to the neighbours (%) | nearest code of the model |
|---|---|---|---|---|---|
| tt | 25 | 296.9 | 1.02 | 2.65 and 2.70 | 26 |
| ss_cold | 27 | 297.2 | 0.93 | 2.62 and 2.67 | 27 |
| ss_hot | 51 | 298.4 | 0.55 | 1.42 and 1.45 | 52 |
| ff_cold | 14 | 305.3 | 1.77 | 4.00 and 4.14 | 14 |
| ff_hot | 27 | 301.2 | 0.41 | 2.36 and 2.40 | 27 |

The transistor figures are from the `tune` testbench in `.ci/run` of commit c1c8c82 (schematic, array extracted). The last column is from `make model-sweeps` on the corner files that `make model-corners` wrote from the sources of commit ecfa9d5, whose circuits are those of c1c8c82 (model). Where the model's nearest code differs (tt and ss_hot), the model reads a little low, so its choice is the next code up, whose transistor corner is 304.8 and 302.6 kHz (the `model` bench in the same CI run).

A code is chosen for each die, because under mismatch at tt the nearest code spread from 21 to 29 over 30 samples (`make tune-mismatch`, commit c1c8c82, schematic), so a fixed code is not enough for the 3.5% tuning accuracy. A code sets the corner only at the temperature and supply where it was found. The nearest code moves from 27 at ss_cold to 51 at ss_hot in the table above. To keep the corner within 3.5%, repeat the search with a new release of `rst_n` (or set `d_in`) after the die's temperature or the supply has moved. The start-up search below finds the code after reset. With `auto` low the code comes from `d_in`, for example from a trim at test.

## Start-up search

With `auto` high, the logic `autotune` tunes the filter after every release of `rst_n`. Two test tones made from the 3.6 MHz clock flow as currents into OTA1's summing nodes: a three-level tone at 300 kHz (+I_H for four clocks, zero for two, -I_H for four, zero for two), which has no third harmonic, and a square tone of +-I_L at 75 kHz. A current into the summing node acts as an input voltage of the current times the cell resistance, so the low tone settles to a plateau P = I_L R on the outputs within each of its halves, and the high tone rides on it with the filter's gain at 300 kHz. The sampling comparator `compar` takes the differential output at the high tone's trough in the first half of a low-tone period and at its crest in the second half, and decides on the sign of the difference, 2 (A_H - P). Both samples pass through one auto-zeroed comparator, so neither the filter's offset nor the comparator's enters the decision. With I_L/I_H = 7/9 the difference changes sign where the gain at 300 kHz is 1/sqrt(2) of the DC gain, so the decision says whether the -3 dB frequency is above or below 300 kHz.

| unit | count | current |
|---|---|---|
| I_L, low tone | 7 units | 5.39 uA at tt |
| I_H, high tone | 9 units | 6.93 uA at tt |

A successive-approximation search from the MSB then sets the code, starting at code 32. Each comparison takes one low-tone period of 48 clocks (13.3 us), and the code changes at the period's first edge, 6.4 us before the first sample. Every decision takes one comparison. When the first comparison of either of the first two decisions reads low, it is repeated at the edges two clocks earlier and the corner is called high if either comparison does, because far above 300 kHz a single edge misses the output's peak and reads the wrong way. A last decision at the half code, with the code alternating between k and k + 1 on successive clocks, keeps k if the corner there is high and k + 1 otherwise, so the search ends on the nearer of the two codes around 300 kHz. The logic then holds the code, turns the tones and the comparator off and raises `done`. The longest sequence takes nine comparisons, 119.7 us in the logic testbench. With `auto` low, `c` follows `d_in` and the tones and comparator stay off. A reset or `auto` falling during the search abandons it at once.

The injector (`inject`) takes the 10 uA of `itone` into a 13-unit PMOS diode, so each unit carries about 0.77 uA. The low tone is 7 units and the high tone 9, each a PMOS source steered into one summing node with a matched NMOS sink steered from the other; at the high tone's zero both are steered into a dump node held near 1.0 V, so they stay saturated. The steering switches tie straight to x1p and x1n. With `tone_en` low the sources and sinks are off, and their leakage equals at most 3.0 uV of input offset at 125 C (`inject` testbench, schematic). Over 10 fixed-seed samples at tt the ratio I_L/I_H stayed within 0.21% of 7/9, with a sigma of 0.12%.

The comparator (`compar`) samples outp and outn on two 0.4 pF cap_cmim capacitors through transmission gates that stay closed while `cmp_en` is high. While `cmp_s` is high its first stage's inputs are shorted and both preamplifier stages store their offsets on coupling capacitors. The falling edge of `cmp_s` takes the first sample, and from then on two resistor-loaded stages (gain about 114) amplify only the change of outp - outn, which a latch decides after `cmp_d` rises. Its residual offset is -0.011 mV at tt, with a sigma of 0.055 mV over 10 fixed-seed samples, and it decides 0.5 mV beyond its threshold within 6.5 to 8.2 ns at every corner (`compar` testbench, schematic). It draws about 125 uA while `cmp_en` is high and nothing otherwise, and loads each output by at most 0.45 pF when on and about 6 fF when off.

Every tone and comparator control reaches the vdd domain through a level shifter (a cross-coupled latch with a dvdd input inverter, no static current, whose loads are 2:1 so that it rests with its output low when its input is not driven) and the decision comes back through an inverter pair on dvdd. Each code bit has a shifter without a latch (`shift_code`): an input transistor against a 1 Mohm rhigh pull-up, and an inverter. It draws 2.2 to 4.4 uA from vdd while its bit is high and switches within 29 ns (`shift` testbench with `signoff sim` at the five corners, schematic), far inside the 6.4 us from a code change to the next sample, and it holds no state, so each code has one operating point. The shifters' delays are 1.6 to 3.3 ns and the skew among the tone and sampling edges is at most 0.46 ns (`autotune` testbench in `.ci/run` of commit c10219f, schematic, array extracted).

The search's accuracy is set by the code step, since it ends on the nearer of two codes: half a step is 0.7% (ss_hot) to 2.1% (ff_cold) in the nominal circuit and up to 2.65% under mismatch at ff_cold. The decision itself adds a small error. The whole circuit on transistors, with the logic co-simulated, picked these codes in `.ci/run` of commit c10219f on a clean clone (schematic, array extracted).

| corner | picked code | nearest code | corner at the picked code (kHz) | error (%) | time to done (us) | low-pass swing (V) | band-pass swing (V) | skew (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 26 | 25 | 304.8 | 1.60 | 106.2 | 0.99 | 1.36 | 0.06 |
| ss_cold | 28 | 27 | 305.0 | 1.66 | 106.2 | 0.92 | 1.25 | 0.46 |
| ss_hot | 53 | 51 | 306.8 | 2.27 | 119.5 | 0.91 | 1.28 | 0.25 |
| ff_cold | 13 | 14 | 293.2 | 2.26 | 92.9 | 1.08 | 1.39 | 0.13 |
| ff_hot | 28 | 27 | 308.3 | 2.78 | 106.2 | 1.11 | 1.55 | 0.25 |

Every corner ended within 3.5%. Three of five ended one code above the nearest, ss_hot two codes above it (2.27% where the nearest is 0.55% off) and ff_cold one below, and ff_hot on a code 2.78% high where the nearest is 0.41% off, so the decision leans towards reading the corner low by up to about 1.5%. The model testbench of the logic ends on the nearest code or within 0.21 points of its error, so the lean comes from the circuit, most likely the OTAs' extra phase lag at 300 kHz, which moves the output's peak past the sampling edge. It has not been traced.

The inputs must be driven and quiet during the search. An input change between the two samples of one comparison, 5 us apart, adds directly to the difference that is decided, and 1 mV moves the decision by about 0.2% of frequency, so the input may drift by no more than a few hundred microvolts in 5 us. The outputs carry the tones during the search, up to 1.11 V peak differential on the low-pass output and 1.54 V on the band-pass node at the lowest code the search visits, which is beyond the characterised 1.0 Vppd. With the inputs undriven, each input rests near 0.3 vdd through about 100 kohm (1.04 to 1.30 V over the corners and codes run), every pin stays within 1.5 V (row undriven_level), and the filter settles within a few microseconds once a driver connects (row startup_undriven). The search is specified for driven inputs only.

## Electrical characteristics

The table gives every row of the specification and the project's own rows, with the worst figure at each corner. A sampled row shows its worst mismatch sample, or the sigma where the row asks for it. Every row is from `.ci/run` of 2026-12-27 on a clean clone of commit c10219f with an empty HOME (schematic, array extracted), which ended SIGNOFF PASS for both configurations and took 2869 s. Row model compares the model with the transistors in the same run and is tagged model; the logic's rows are tagged configured.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| thd | <= -55 dB | -75.5 | -76.8 | -72.4 | -68.2 | -71.9 | schematic | met |
| thd_gain | >= 10 dB | 23.9 |  |  |  |  | schematic | met |
| tune_error | <= 3.5 % | 1.02 | 0.93 | 0.554 | 1.77 | 0.414 | schematic | met |
| tune_step | <= 7 % | 2.7 | 2.66 | 1.45 | 4.11 | 2.4 | schematic | met |
| tune_monotonic | >= 0 % | 2.65 | 2.62 | 1.42 | 4 | 2.36 | schematic | met |
| offset | <= 3 mV | 2.14 |  |  |  |  | schematic | met |
| dc_gain | -0.3 to 0.3 dB | -0.152 | -0.158 | -0.138 | -0.179 | -0.176 | schematic | met |
| power | <= 3 mW | 2.28 |  |  |  |  | schematic | met |
| thd_stretch | <= -65 dB | -75.5 | -76.8 | -72.4 | -68.2 | -71.9 | schematic | met (stretch) |
| noise | <= 60 uVrms | 48.8 | 41.3 | 58.3 | 42.4 | 59.3 | schematic | met (stretch) |
| function_tt | >= 35 dB | 40.1 |  |  |  |  | schematic | met |
| function | >= 35 dB | 40.1 | 40.1 | 39.7 | 39.8 | 39.8 | schematic | met |
| stability_dm | >= 50 deg | 73.3 | 74.9 | 70.3 | 74.4 | 69.5 | schematic | met |
| stability_cm | >= 50 deg | 70.5 | 71 | 55.4 | 80.2 | 63.9 | schematic | met |
| startup | <= 50 us | 0.933 | 2.76 | 0.581 | 2.57 | 1.19 | schematic | met |
| model | <= 2 % | 0.599 | 0.585 | 0.701 | 0.689 | 0.692 | model | met |
| logic_bench | <= 0 checks | 0 |  |  |  |  | configured | met |
| logic_reset | <= 0 outputs | 0 |  |  |  |  | configured | met |
| logic_setup | >= 0 ns | 165 |  |  |  |  | configured | met |
| logic_hold | >= 0 ns | 0.115 |  |  |  |  | configured | met |
| logic_route | <= 0 violations | 0 |  |  |  |  | configured | met |
| autotune_error | <= 3.5 % | 1.6 | 1.66 | 2.27 | 2.26 | 2.78 | schematic | met |
| autotune_time | <= 250 us | 106 | 106 | 120 | 92.9 | 106 | schematic | met |
| stability_bias | >= 50 deg | 80.6 | 81.5 | 83 | 77.5 | 80.1 | schematic | met |
| bias_saturation | >= 50 mV | 213 | 94.6 | 217 | 234 | 313 | schematic | met |
| op_fallbacks | <= 0 operating points | 0 | 0 | 0 | 0 | 0 | schematic | met |
| thd_mismatch | <= -55 dB |  |  |  | -58.7 |  | schematic | met |
| dc_gain_range | -0.3 to 0.3 dB | -0.152 | -0.159 | -0.138 | -0.179 | -0.177 | schematic | met |
| startup_undriven | <= 50 us | 2.14 | 1.37 | 1.31 | 2.86 | 2.54 | schematic | met |
| undriven_level | <= 1.5 V | 1.15 | 1.05 | 1.04 | 1.24 | 1.22 | schematic | met |
| search_decisions | >= 2 decisions | 2 | 2 | 2 | 2 | 2 | schematic | met |

Row noise integrates from 1 Hz to 281.8 kHz, the last point of its 20-per-decade sweep. Integrated to 300 kHz, the stretch goal of 60 uVrms is missed at ff_hot (a hand run of the noise testbench at commit d7e4597, schematic, array extracted, in `doc/failures.md`).

| row | conditions |
|---|---|
| thd | 1.0 Vppd differential output at 20 kHz, at the code nearest 300 kHz, Hann-windowed FFT over three periods |
| thd_gain | THD of a copy built with plain single-transistor resistors at a fixed gate voltage, tuned to the same corner, less the filter's THD |
| tune_error, tune_step, tune_monotonic | the code nearest 300 kHz by the AC -3 dB frequency, its error and the steps to both neighbours |
| offset | input-referred offset, sigma of 30 fixed-seed mismatch samples |
| dc_gain | DC gain from the source, worst of 30 mismatch samples at each corner |
| power | supply power at 3.3 V, 27 C, code 63, iref included |
| noise | differential output noise from 1 Hz to 281.8 kHz, the last point of a 20-per-decade sweep, estimated from .noise at the nearest code |
| function_tt, function | gain at 100 kHz less gain at 3 MHz in a transient, printed only when the 100 kHz gain is within 1 dB of unity |
| stability_dm, stability_cm | phase margin of each OTA's differential and common-mode loop, opened in place, at codes 0 and 63 |
| startup | settling of the outputs and gate nodes after a 10 us supply ramp |
| model | largest corner-frequency error of the model against the transistors over 19 codes around the nearest code |
| stability_bias | phase margin of the bias block's loops, opened in place |
| bias_saturation | least V_ds less V_dsat of the bias block's amplifiers and converters |
| thd_mismatch | THD of ten mismatch samples at ff_cold, each at its own nearest code |
| dc_gain_range | DC gain with the input common mode at 0.975 V and 1.025 V |
| op_fallbacks | operating points of the dc testbench reached only through ngspice's transient fallback, every mismatch sample |

The drawn array's own configuration passed DRC and LVS in the same CI run, and its row cell_ratio (conductance ratio of each input cell to its feedback cell, 30 samples at each corner, extracted) was within -0.124 to +0.144 dB against +-0.3 dB. The lowest pole of the four gate nodes on the extracted array was 307 kHz (ff_cold) to 1695 kHz (ss_hot) over those samples, 484 kHz at tt.

## Distortion, offset and mismatch

THD is mainly HD3 in the nominal circuit (HD3 -75.5 dB and HD2 -117.6 dB at tt in `.ci/run` of c1c8c82, plotted below). Under mismatch, HD2 from the cells' own mismatch dominates. Over 30 fixed-seed samples at each corner (`make thd-mismatch`, commit c1c8c82, schematic), the worst THD is:

| corner | nominal (dB) | worst sample (dB) | worst HD2 (dB) | worst HD3 (dB) | samples above -65 dB |
|---|---|---|---|---|---|
| tt | -75.5 | -60.1 | -60.3 | -73.1 | 6 of 30 |
| ss_cold | -76.8 | -58.9 | -59.1 | -72.8 | 8 of 30 |
| ss_hot | -72.4 | -64.6 | -65.3 | -72.3 | 1 of 30 |
| ff_cold | -68.2 | -56.3 | -57.0 | -64.7 | 20 of 30 |
| ff_hot | -71.9 | -62.2 | -62.7 | -71.4 | 4 of 30 |

Every sample meets -55 dB, the worst by 1.3 dB. The input-referred offset sigma is 1.77 mV at tt before any trim, and the DC gain stays within -0.167 dB over 30 samples at each corner (the results table).

The tuning path was run under mismatch with 30 samples at tt and ff_cold (`make tune-mismatch`, commit c1c8c82, schematic). The nearest code spread from 21 to 29 at tt and 10 to 17 at ff_cold, the worst error of the nearest code was 1.32% and 2.01%, and the steps to the neighbours stayed between 2.48% and 5.30%. The DNL of the current into a gate node was within -0.38 to +0.41 LSB, and every sample was monotonic around its nearest code.

At the crossings that the ranges allow beyond the five corners (fast and hot at 3.0 V, and each process with the passives of the opposite side, `make crossings`, commit c1c8c82, schematic), every binding row held. Those runs have no noise row. A hand run of the noise testbench integrated to 300 kHz (`doc/failures.md`) misses the noise stretch goal at ss_hot with the fast-side passives and at ff_hot with 3.0 V. The least margins were the common-mode phase margin at 55.3 deg and the bias block's saturation margin at 122 mV. The tables of all three runs are in `doc/runs.md`.

## Power, noise and area

| figure | value | condition | run |
|---|---|---|---|
| supply power | 2.28 mW | 3.3 V, 27 C, code 63, iref included | `.ci/run` of c10219f, schematic |
| output noise | 48.8 uVrms | tt, nearest code, 1 Hz to 281.8 kHz | same |
| output noise, worst corner | 59.3 uVrms | ff_hot, code 27, 1 Hz to 281.8 kHz | same |
| resistor array | 213.3 um by 112.5 um, 24016 um^2 | drawn with dummies and tie ring | same, extracted |

The noise is an estimate from .noise, since the filter is continuous-time. Integrated to 300 kHz in a hand run at commit d7e4597 (schematic, array extracted, `doc/failures.md`), the stretch goal of 60 uVrms is missed at ff_hot, at ff_hot with 3.0 V and at ss_hot with the fast-side passives. The cells' channels give most of the noise (`doc/failures.md`). Only the resistor array is drawn. The integrating capacitors alone take 24 cap_cmim units of 40.82 um by 40.82 um (40000 um^2), and the OTAs, DAC and bias block are not drawn yet.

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
| tt | 25 | 296.92 | 295.89 | 0.56 | 22.9 | 16.71 |
| ss_cold | 27 | 297.20 | 296.29 | 0.55 | 24.1 | 17.03 |
| ss_hot | 51 | 298.35 | 296.30 | 0.69 | 16.0 | 25.65 |
| ff_cold | 14 | 305.30 | 304.42 | 0.65 | 31.0 | 12.54 |
| ff_hot | 27 | 301.24 | 299.59 | 0.66 | 20.5 | 18.89 |

The table is from the `model` bench in `.ci/run` of commit c1c8c82 (model against schematic with the array extracted). The model reads 0.3% to 0.7% low at the nearest code. The corner files in `model/corners/` were written by `make model-corners` from the sources of commit ecfa9d5, which hold the same circuits; that run gave the same codes and fc_error_pct within 0.04 points. In the same CI run the planted fault `dac_bit2_gate`, which wires bit 2's steering switch to d3, moved fc_error_pct to 10.46% at tt, 10.36% at ss_cold, 3.72% at ss_hot, 17.87% at ff_cold and 9.33% at ff_hot, and row model failed at every corner, since the model assumes binary weights.

Over all 64 codes the model gives (`make model-sweeps` on the corner files of `make model-corners` at ecfa9d5, model):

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

The frequency response (codes 17, 26 and 35 at tt, the code the block runs predict and nine either side) and the transistor points of the corner-frequency plot are from the `model` bench in `.ci/run` of commit c1c8c82 (schematic, array extracted), and the model's lines from `make model-sweeps` on the corner files of `make model-corners` at ecfa9d5 (model). The THD spectrum is the `thd` testbench's record at tt in the same CI run (schematic, array extracted). The layout plot is the array's GDS from `make layout` at ecfa9d5. `make plots` draws the first three from a run folder with the `model` and `thd` benches and the model sweeps, and `make layout-png` the last.

## Known limits

- The output noise stretch goal of 60 uVrms is missed at 125 C when the noise is integrated to 300 kHz (hand run in `doc/failures.md`, schematic): at ff_hot, at ff_hot with 3.0 V and at ss_hot with the fast-side passives. Row noise integrates only to 281.8 kHz, the last point of its 20-per-decade sweep, and reads 59.3 uVrms at ff_hot and 58.3 uVrms at ss_hot. The noise is an estimate from .noise, and the extracted OTAs, DAC and capacitors, once drawn, may add to it.
- The THD stretch goal of -65 dB is met by every corner of the nominal circuit but missed by 20 of 30 mismatch samples at ff_cold and by some at every other corner. The HD2 comes from a 20 kHz common-mode tone of up to 2.9 mV on the summing nodes, a sum of many small cell mismatches.
- The start-up search needs driven, quiet inputs, and it swings the outputs beyond the characterised 1.0 Vppd while it runs. Its accuracy under mismatch on transistors rests on four samples so far (`doc/runs.md`, schematic): three ended within 2.89% and one stopped in the simulator with no figure; `make autotune-mismatch` has not been run in full.
- Simulating the filter: PSP103 and r3_cmc run as OSDI models with no Newton limiting, so a node fed by a current with no starting value is thrown far outside the supplies at the first iteration. Give the reference pin iref and every node outside the array and the common-mode sense strings a nodeset at the corner and code, as the project's testbenches do (`benches/nodesets/`, fitted on the code bits by `tools/nodesets.py`), and set the code by parameter with a reset so that the nodesets follow it. Newton's method then converges in about 17 iterations. In `.ci/run` of commit c10219f (schematic) no operating point of the sign-off's testbenches fell back to the transient one, 150 `dc` samples included. Without them every point takes gmin stepping, and at ss_cold most fall back to ngspice's transient operating point, which is no evidence of the right point.
- Only the resistor array is drawn. The OTAs, DAC, bias block, capacitors and top-level wiring are simulated from their schematics with estimated wire loads.
- The model is linear and covers one corner per compile. It has no distortion, noise, supply dependence, start-up or mismatch, and its DC gain and offset are the nominal circuit's.
- The input common mode is characterized from 0.975 V to 1.025 V. Outside that range the DC gain is not specified, and the model warns.
