# orrery-tune

orrery-tune is a tunable, fully differential second-order Butterworth low-pass filter on IHP SG13G2, used as the anti-alias stage ahead of a telemetry ADC. Its corner frequency is tuned to 300 kHz by a 6-bit code, which a start-up search finds after reset or which the static code pins set. It runs from 3.0 to 3.6 V over -40 to 125 C with the signal common mode at 1.0 V. The analog part is built only from sg13_hv devices, rhigh and rppd resistors and cap_cmim capacitors, and the search logic runs on the kit's 1.2 V standard cells from its own supply dvdd.

The filter is a Tow-Thomas biquad of two Miller OTAs. Its eight resistors are MOS transistors linearized by their own common mode: each cell's gate sits at the midpoint of two matched 1 Mohm rhigh resistors from its drain and source, so the gate drive no longer follows the signal, and a tuning current injected into that midpoint raises the gate by a control voltage V_c. Cells whose ends carry the same voltages share one gate node (m0 to m3). A binary-weighted PMOS current DAC sets V_c, and matched NMOS sinks at the summing nodes return the injected current so that no DC flows through the channels.

The start-up search tunes each die itself. The logic `autotune` injects two tones made from the 3.6 MHz clock as currents into OTA1's summing nodes (`inject`), a 300 kHz three-level tone and a 75 kHz square tone, and a sampling comparator on the outputs (`compar`) decides whether the filter's gain at 300 kHz is above or below 1/sqrt(2) of its DC gain. A successive-approximation search from the MSB then sets the code. Every control passes from dvdd to vdd through a level shifter (`shift` for the tones and the comparator, `shift_code` for the code), and the decision comes back through `shift_down`.

```
             +------------------------- R_fb (m0, m1), crossed --------------------+
             |                                                                     |
  inp/inn ---+-- R_in (m0, m1) --+--[ OTA1 ]--- y1 ---+-- R_2 (m2, m3) --[ OTA2 ]--+--- outp/outn
                                 |   C1 10 pF   |     |                  C2 20 pF  |
                                 +-- R_Q (m2, m3) ----+                            |
                                 |                                  |              |
                    [ inject ] --+ x1p/x1n                   sinks s2p/s2n   [ compar ]
                         ^       |                                  |              |
                         |  sinks s1p/s1n                           |              |
                         |       |                                  |              |
  c0..c5 --[ shift_code ]--> [ tune_dac ] -- m0..m3 --> cell gate nodes            |
                         |                                                         |
  tone_*, cmp_* --[ shift ]---------------------------------------------------------+
  cmp_out <--[ shift_down ]---------------------------------------------------------+
  iref 10 uA --> [ bias ] -- iu, iped --> tune_dac;  ib1, ib2 --> OTAs;  itone, icmp

  clk, rst_n, auto, d_in[5:0], cmp_out --> [ autotune ] --> c[5:0], tone_*, cmp_*, done
```

## Results

The table below is typed out by `tools/results.py` from `.ci/run` of 2026-12-27 on a clean clone of commit c10219f with an empty HOME, which ended SIGNOFF PASS for both configurations. A sampled row shows the worst of its mismatch samples, or the sigma where the row asks for it. Against the run of commit 37a1f1a the figures agree within a few units of their last printed digit, with these exceptions. op_fallbacks is now 0 in every sample. The power is 2.28 mW against 2.22 mW, because each high code bit's shifter draws about 3 uA. The search takes 93 to 120 us against 133 to 160 us, with one comparison for each decision, and at ss_cold its picked code's error reads 1.66% against 1.69%, where the earlier figure came from a transient operating point.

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

All four planted faults failed their rows in the same run: comparator_swap gave 0 of 2 right decisions at all five corners, dead_pedestal left the 100 kHz gain at -100.6 dB so no rejection was printed, dac_bit2_gate moved fc_error_pct to 3.72% to 17.8%, and logic_early_polarity failed 86 checks of logic_bench. The whole `.ci/run` took 2869 s, against the aim of 30 minutes (see the core-time table in `doc/runs.md`).

The array's own configuration `signoff/rarray.toml` ended SIGNOFF PASS in the same run: DRC, LVS and extraction passed, and row cell_ratio (30 samples at each corner, on the extracted layout, which signoff tags layout) is met. The planted fault `dummy_gate_on_m0` was caught by LVS. The array is 24016 um^2.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| cell_ratio | -0.3 to 0.3 dB | 0.064 | 0.144 | 0.122 | -0.0316 | 0.0474 | layout | met |

The longer runs outside CI (THD under mismatch at every corner, the tuning path under mismatch and the crossings) are recorded in `doc/runs.md`.

## Design

| block | file | ports |
|---|---|---|
| orrery_tune | `spice/orrery_tune.spice` (with `spice/integrators.spice`) | vdd dvdd vss inp inn outp outn iref c0..c5 tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d cmp_out |
| autotune | `rtl/autotune.sv` | clk rst_n auto d_in[5:0] cmp_out c[5:0] tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d done |
| cm_sense | `spice/cm_sense.spice` | inp inn vci vdd vss |
| ota | schematic `cells/ota.sch` | vdd vss inp inn outp outn vcm ib |
| rarray | schematic `cells/rarray.sch`, typed out by `cells/rarray.py` | a0..a7 b0..b7 m0..m3 vss |
| tune_dac | schematic `cells/tune_dac.sch`, typed out by `cells/tune_dac.py` | vdd vss iu iped d0..d5 m0..m3 s1p s1n s2p s2n |
| bias | schematic `cells/bias.sch` | vdd vss iref vcm ib1 ib2 iu iped itone icmp |
| shift | schematic `cells/shift.sch` | vdd dvdd vss in out out_b |
| shift_code | schematic `cells/shift_code.sch` | vdd vss in out |
| shift_down | schematic `cells/shift_down.sch` | vdd dvdd vss in out |
| inject | schematic `cells/inject.sch` | vdd vss ib x1p x1n en en_b hp hp_b hn hn_b l l_b |
| compar | schematic `cells/compar.sch` | vdd vss ib inp inn en en_b s s_b d d_b out out_b |
| rarray_plain | schematic `cells/rarray_plain.sch`, typed out by `cells/rarray.py` | a0..a7 b0..b7 vg vss |
| orrery_tune_plain | `benches/orrery_tune_plain.spice` | vdd vss inp inn outp outn vcm iref vg |

The IP is `orrery_tune` with `autotune` beside it. Its pins:

| pin | use |
|---|---|
| vdd | 3.0 to 3.6 V analog supply |
| dvdd | 1.08 to 1.32 V supply of the logic and the level shifters' inputs |
| iref | 10 uA reference current into the pin |
| inp, inn | input, common mode 0.975 to 1.025 V, which the outputs follow; held near 0.3 vdd through about 100 kohm when undriven |
| outp, outn | low-pass output, drives the ADC's 2 pF per side |
| clk | 3.6 MHz reference clock of the search |
| rst_n | asynchronous reset, active low; its release starts the search |
| auto | high: the search sets the code; low: d_in sets it |
| d_in[5:0] | static code at dvdd levels, d_in[0] the LSB |
| c[5:0] | code at dvdd levels, `auto ? search : d_in`, into `orrery_tune` pins c0..c5 |
| done | high when the search has ended and holds its code |

The tone and comparator controls (tone_en, tone_hp, tone_hn, tone_l, cmp_en, cmp_s, cmp_d, cmp_out) join `autotune` to `orrery_tune` at dvdd levels and are not used outside.

The filter has no common-mode reference pin. Both OTAs and the bias block's replica take their reference from the input common mode, sensed by two strings of sixteen 2 um by 85 um rhigh segments (`cm_sense`), so every cell's ends share one common mode and the DC gain does not depend on the driver's common mode. Row dc_gain_range holds the DC gain at both ends of the input range. The other rows run with the inputs at 1.0 V. The plain-cell copy `orrery_tune_plain` keeps a vcm pin of its own, since it exists only in the comparison testbench, whose inputs sit at exactly 1.0 V.

Each input is held near 0.3 vdd by an rhigh divider of about 100 kohm Thevenin in `cm_sense`, so undriven inputs no longer carry the common mode to the supply. The 100 ohm driver sees it as 0.009 dB of gain.

The leaf cells are xschem schematics, netlisted by the Makefile with xschem into `build/`. The regular cells repeat one unit many times, so their schematics are typed out by short scripts (`cells/rarray.py` for rarray and rarray_plain, `cells/tune_dac.py` for tune_dac, both drawing with `cells/sheet.py`). Each script draws the units in rows joined by wires, with the reason for each size beside the first device of its group, and the sign-off compares the committed schematics with the ones that the scripts type into `build/schematics/`. The schematics of ota and bias are drawn by hand. Those of shift, shift_code, shift_down, inject and compar are their cells' source as committed. The SPICE top is hand-written and carries estimated wire loads on the nets between blocks, with the rule stated in the file. The wiring inside the resistor array comes from its extracted layout.

A cell is one channel of two series sg13_hv_nmos (9 um by 7.5 um each, 135 um^2 in all), with two straight 1 Mohm rhigh legs of eight 125 kohm segments. At tt and V_c of about 1.21 V the `ratio` testbench read 39.1 to 39.7 kohm per cell over 30 samples (`.ci/run` of commit c1c8c82, extracted), against C1 = 10 pF and C2 = 20 pF per side (4 and 8 cap_cmim units of 40.82 um square). The cells and capacitors were widened from 6.8 um, 7.5 pF and 15 pF to lower the output noise at 125 C (see `doc/failures.md`). The `ratio` testbench of `signoff/rarray.toml` prints the gate node's pole on the extracted array (pole_khz).

### Resistor array layout

The eight cells are drawn as one array by `layout/rarray.tcl`, a Magic script that places the kit's generated devices. `make layout` runs it in an empty folder and adds the two layers that Magic leaves out of the GDS (EXTBlock on both resistor types and nSD on rhigh, `layout/fix_gds.py`), which gives `build/layout/rarray.gds`. The GDS is never committed.

![resistor array](doc/rarray_layout.png)

The sixteen half-cells stand in one row with a dummy transistor at each end. Cell k's first half sits at position k and its second half at position 15 - k, so the row reads 0 to 7 and back, every cell has its centroid at the middle of the row, and the two cells of each gate node stand side by side. The 128 rhigh segments stand in one row above, each leg of eight segments directly above its half-cell and wired as a serpentine, with two dummy segments at each end. The legs are interleaved leg by leg, not segment by segment. Every dummy terminal is tied to vss. A substrate tie ring surrounds the array, and the gate nodes run on Metal3 below the transistor row and the cell midpoints on Metal3 above it. The array is 213.3 um by 112.5 um.

`signoff/rarray.toml` judges the array alone: DRC in the kit's decks, LVS, extraction, and row cell_ratio from the `ratio` testbench (`benches/ratio.spice`) at five corners with 30 mismatch samples. The testbench holds each cell at the filter's terminal voltages with a fixed tuning current into each gate node, and prints the conductance ratio of each input cell to the feedback cell on its gate node, the same for R_Q against R_2 (q_ratio_db), and the lowest pole of the four gate nodes. `signoff/orrery_tune.toml` gives rarray its layout, so every row of the filter runs on the extracted array. The planted fault `dummy_gate_on_m0` straps a dummy's gate to m0 and is caught by LVS.

### Cell comparison

`make cells` runs `benches/cell_compare.spice` at tt, which sweeps one p/n pair of linearized cells and one of plain cells over +-0.5 V per cell and fits the cubic coefficient g3/g1 of each pair's differential current.

The figures below are from `make cells` run on 2026-12-25 (schematic).

| set-up | linearized (1/V^2) | plain (1/V^2) | ratio |
|---|---|---|---|
| other cell of the gate node driven alike, as in the filter | 0.0354 | 0.1826 | 5.17 |
| other cell of the gate node held at vcm | 0.0853 | 0.1826 | 2.14 |

The architecture splits each cell into two series halves if the ratio is under 3.2. In the filter both cells of a node carry the same voltages, so the first set-up applies and the cells stay whole. The whole-filter comparison is the `compare` testbench (row thd_gain).

## Verification

`signoff` is a tool this project needs: it runs every testbench at the five corners of the locked limits, with 30 fixed-seed mismatch samples where matching matters, and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

| testbench | file | what it measures |
|---|---|---|
| tune | `benches/tune.spice` | nearest code to 300 kHz, its error and the steps to both neighbours, the DAC's compliance and the bias block's least saturation margin |
| thd | `benches/thd.spice` | THD, HD2 and HD3 at 20 kHz and 1.0 Vppd out over three periods after 20 us, the numerical floor on an rppd and cap_cmim RC, and the 20 kHz common-mode tones of the outputs (ocm_mv) and the summing nodes (x1cm_mv) |
| compare | `benches/compare.spice` | THD of the plain-cell copy tuned to the same corner, less that of the filter |
| dc | `benches/dc.spice` | input-referred offset, DC gain, largest DC voltage across a cell |
| dc_range | `benches/dc_range.spice` | DC gain with the input common mode at 0.975 and 1.025 V, at the code found at 1.0 V |
| function | `benches/function.spice` | 100 kHz and 3 MHz tones in a transient, rejection printed only when the 100 kHz gain is within 1 dB |
| stability | `benches/stability.spice`, `benches/stability_op.spice` | phase margin of each OTA's differential and common-mode loop and of each bias loop, opened in place, at codes 0 and 63 |
| startup | `benches/startup.spice` | settling after a 10 us supply ramp, outputs and gate nodes |
| power | `benches/power.spice` | supply power at code 63 |
| noise | `benches/noise.spice` | differential output noise from 1 Hz to 281.8 kHz, the last point of a 20-per-decade sweep, estimated from .noise at the nearest code |
| model | `benches/model.spice`, `benches/model_compare.spice` | the real-number model's parameters from block runs, and its corner frequency against the transistors' at 19 codes |
| startup_undriven | `benches/startup_undriven.spice` | the highest input or output pin while the inputs are held only by 1 Tohm, and settling after a driver connects at 40 us |
| autotune | `benches/autotune.spice` with `benches/autotune_cosim.sv`, then `benches/autotune_nearest.spice` | the start-up search with the logic co-simulated in Icarus through d_cosim: time to done, the picked code and its -3 dB error, the code less the nearest code, the largest swings during the search, and the skew of the shifted tone and sampling edges |
| decision | `benches/decision.spice` | one comparison of the search driven with the logic's sequence, eight codes either side of the nearest code, and how many decisions are right |
| logic | `benches/logic.py` with `rtl/autotune_tb.sv` and `rtl/autotune_reset_tb.sv` | failed checks of the logic's testbench around the real-number model, and unknown outputs in the reset test |
| flow | `flow/run.sh` | setup and hold slack of the routed logic at the slow and fast Liberty corners with a 5% derate, and the violations left |
| shift, inject, compar | `benches/shift.spice`, `benches/inject.spice`, `benches/compar.spice` | the search's analog blocks alone: shifter delays and skew, the code shifter's delay and current, tone currents and their ratio, the comparator's residual offset and delay |

The logic runs in the whole circuit from a 3.6 MHz digital oscillator, and its outputs reach the filter's pins through bridges with 5 ns edges and 1 kohm. Once `done` rises, the transient stops at the picked code. A second process (`benches/autotune_nearest.spice`) runs the nearest-code search and the picked code's AC run on the fixture, because the search's reset at each code would load Icarus again, which d_cosim cannot do in one process. Both processes take the same seed, and so the same mismatch draw: in a hand run at ss_cold, sample 3, code 32 (schematic, not kept), the two netlists gave output offsets of 2.002852 and 2.002853 mV, against several millivolts between samples. The planted fault `comparator_swap` swaps the comparator's inputs, which reverses every decision, and is aimed at row search_decisions, the shortest testbench that sees it. The planted bug `logic_early_polarity` makes the early second comparison follow a first comparison that says high, and fails row logic_bench.

Every testbench that needs the code, except `model`, runs the same nearest-code search (`benches/search.control`) in its own ngspice process. It starts at code 32, takes its next trials from the AC -3 dB frequencies already found (a typical slope, then secant steps inside the bracket around 300 kHz), simulates every code at most once, and ends with the nearest code and both its neighbours, in four or five AC runs at the five corners. In the testbenches built on `benches/fixture.spice`, and in `decision`, the code is a parameter set by `alterparam` and a reset, so that the corner's nodesets follow it. `autotune` leaves the search to its second process. The search stops with a message when the nearest code is 0 or 63, except in `function`, which goes on at that code so that a dead filter still reports its gains. `benches/run.py` builds each command testbench's deck and reads its figures, and `tools/thd.py` measures distortion with a Hann-windowed FFT over whole periods resampled to a uniform grid.

Every operating point is found by Newton's method, then dynamic and true gmin stepping, then source stepping (ngspice's own order). Where all of them fail, ngspice falls back to a transient operating point with 5 ns steps over 10 us, which is no evidence of the right point. `benches/run.py` prints each command testbench's number of such fallbacks as the figure `fallbacks`, and row op_fallbacks holds it at 0 for `dc` at every corner and mismatch sample. Newton's method converges directly from the corner's nodesets (`benches/nodesets/CORNER.spice`, pasted where a deck reads `@corner`), one for each node outside the array and the common-mode sense strings, the pins iref, inp, inn, outp and outn included. Each is fitted as a constant plus one step for each code bit, from the operating points at codes 0, 1, 2, 4, 8, 16, 32 and 63 that `tools/nodesets.py` runs through the `operating` testbench, and the files are generated by that script. The code's level shifters (`shift_code`) hold no state, so each code has one operating point. The `model` bench's first deck takes the same nodesets on its bias block, DAC and shifters (`@blocks`). The fixtures give the logic's supply as a B source, min(vdd, dvdd), and each code pin as that supply where its bit source is above zero, so source stepping scales neither.

The `stability` testbench makes two AC runs for each of its seven loops at each code, and every AC run finds its own operating point. `benches/stability_op.spice` first writes the operating point at codes 0 and 63, and `benches/stability.spice` takes it back as nodesets, from which Newton's method converges in about 14 iterations where gmin stepping took about 500. The nodesets only set the starting point, so the margins are those of the circuit as drawn.

### Real-number model

`model/orrery_tune.sv` is a real-number SystemVerilog model of the filter (module `orrery_tune`, ports `vinp`, `vinn`, `d[5:0]`, `voutp`, `voutn`) for chip simulation. Its equations, ports and parameters are given in the datasheet (`doc/datasheet.md`). One corner's parameters come from the package `orrery_tune_corner`, compiled ahead of the model. The `model` bench writes that package at each corner from its block runs, and `make model-corners` copies the five into `model/corners/`, so those files are generated. `tests/cases/model_corner.sv` is hand-written test input with typical values.

The `model` bench runs two ngspice processes through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The first (`benches/model.spice`) holds the bias block, the DAC and the array with every cell end at 1.0 V, and reads the tuning current, the control voltage, the cell conductances at 1 kHz and the capacitance across the cells at 300 kHz at 17 codes, with the input and feedback pairs driven in opposition, and one capacitor unit. `benches/model_fit.py` fits the conductance law and predicts the code nearest 300 kHz. The second process (`benches/model_compare.spice`) runs the whole filter at 19 codes around that code, and reads the corner frequency at each, both OTAs' gain in place at 300 kHz (W_T from the imaginary part of its inverse), the DC gain from the pins and the offset. The fit then writes the package, runs `model/corner_frequency_tb.sv` in Icarus Verilog at the same codes, and prints the largest error as `fc_error_pct` (row `model`, at most 2% at every corner), with a `compare:` line for each code. The transistors' own nearest code must have eight compared codes on either side, or the bench fails.

`make model` runs the self-checking testbench `model/orrery_tune_tb.sv` against the test corner and every file in `model/corners/`. It checks the -3 dB frequency from tones at seven codes against |H(jw)| solved from the same parameters (within 0.3%), the DC gain, the offset, the output common mode, a rising corner frequency over all 64 codes, and NaN outputs for a code with an X or Z bit. It prints PASS or FAIL with the failed checks, and exits non-zero on a failure. `tests/test_model.py` applies `tests/cases/model_bit_order.patch`, a deliberate test bug that reverses the code's bit order, to a copy and requires the testbench to fail. `make model-sweeps` runs the model over all 64 codes at every corner.

### Layout rules

`tools/rules.py` measures two of the kit's rules on a GDS with one top cell, and `make rules` runs it on `build/layout/rarray.gds`. It needs `$PYTHON_EXE`, a Python with the klayout module.

| rule | figure | limit |
|---|---|---|
| LU.b | largest distance from any point of N+ Activ outside NWell to the nearest substrate tie | at most 20 um |
| M1.e | least space beside a Metal1 line wider than 0.3 um, over a parallel run above 1 um | at least 0.22 um |
| Mn.e | least space beside a Metal2 to Metal5 line wider than 0.39 um, over a run above 1 um | at least 0.24 um |
| Mn.f | least space beside a Metal2 to Metal5 line wider than 10 um, over a run above 10 um | at least 0.6 um |
| TM2.bR | least space beside a TopMetal2 line wider than 5 um, over a run above 50 um | at least 5 um |

The layers are formed as in the kit's KLayout deck. N+ is Activ outside pSD and nSD block, a substrate tie is Activ under pSD in the p-well (the deck asks for no contact), and the p-well is the layout's extent outside NWell and PWell block. The deck flags only N+ shapes that lie wholly beyond 20 um, whereas the script holds every point of N+ to it. The deck's wide-metal checks also miss the space between two lines that are both wide, which the script measures.

The script prints each rule's worst figure and its location. It exits 1 on a violation, and 2 on a missing or unreadable GDS, on one without Activ or without any of the metals, and on one with several top cells. Its tests (`tests/test_rules.py`) run on small layouts that `tests/cases/rules_cases.py` writes into a temporary folder.

## Use

The PDK must be under `$PDK_ROOT/ihp-sg13g2`, with ngspice, xschem and signoff on the path, and Python 3 with NumPy (pytest for the tests). The layout rules and their tests also need `$PYTHON_EXE` with the klayout module, and the model, its bench, the logic's benches and the co-simulated search need Icarus Verilog (`iverilog`, `vvp`, and ngspice's `ivlng` for d_cosim), which `.ci/run` installs where it is missing. The flow bench needs OpenROAD and Yosys on the path and the OpenROAD flow scripts under `$FLOW_HOME` with the ihp-sg13g2 platform.

    make sim     # the whole filter at tt: its tuned corner, THD, and the plain copy's THD
    make test    # unit tests, the layout rules, then signoff run on both configurations

`make model` runs the model's testbench against the corner files in MODEL_CORNERS (the test corner and `model/corners/*.sv`). `make model-corners` runs the `model` bench at the five corners and copies its corner files into `model/corners/`. `make model-sweeps` runs the model over all 64 codes at every corner, and `make plots RUN=FOLDER` draws the datasheet's plots from a sign-off folder that holds the `model` and `thd` benches (it needs matplotlib). `make cells` runs the cell comparison. `make netlists` writes the cells' netlists into `build/`, and `make layout` the array's GDS. `make rules` measures the layout rules on `build/layout/rarray.gds`.

Four longer runs stay outside CI, and their results are kept in `doc/runs.md`. Each writes its log into `build/` and takes `JOBS` cores (6 by default).

| target | runs |
|---|---|
| `make thd-mismatch` | `thd` with 30 mismatch samples at each of the five corners |
| `make tune-mismatch` | `tune` and `dnl` with 30 mismatch samples at tt and ff_cold, the corner with the least step margin |
| `make autotune-mismatch` | `autotune` with 30 mismatch samples at tt and ff_cold |
| `make crossings` | `stability`, `startup`, `dnl`, `tune` and `thd` of the filter, and `ratio` of the array, at the crossings that the ranges allow beyond the five corners |

The crossings and the sampled tuning rows are defined in `make/extra.toml` and `make/rarray_extra.toml`, which include the two configurations and add corners and rows. The crossings are fast and hot at 3.0 V (ff_hot_low), and each process corner with the passives of the opposite side (ss_cold_swapped, ss_hot_swapped, ff_cold_swapped, ff_hot_swapped). `benches/dnl.spice` steps the DAC through all 64 codes with the bias block and the array (`benches/fixture_dac.spice`) and prints the DNL of the current into m0.
