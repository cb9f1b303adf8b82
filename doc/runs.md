# Runs outside CI

The first three runs below are too long for CI. Each was made once with the Makefile target named in its heading, from 2026-12-25 23:48 to 2026-12-26 00:45 on commit c1c8c82 (10 and 20 pF, 9 um cells), with the resistor array extracted from its layout and the other blocks from their schematics. signoff labels such mixed runs schematic. Their figures come from the transistors, none from the model. The runs of the model follow them.

## Mismatch of the tuning path (`make tune-mismatch`)

Thirty fixed-seed mismatch samples at tt and at ff_cold, the corner with the least step margin. Each sample finds its own nearest code. The `dnl` testbench steps the DAC through all 64 codes with the bias block and the array, and measures each step of the current into m0 against the mean step.

| figure | limit | tt | ff_cold |
|---|---|---|---|
| nearest code | | 21 to 29 | 10 to 17 |
| corner of the nearest code | | 296.3 to 304.0 kHz | 294.0 to 305.8 kHz |
| error of the nearest code, worst | at most 3.5 % | 1.32 % | 2.01 % |
| largest step to a neighbour, worst | at most 7 % | 2.88 % | 5.30 % |
| smallest step to a neighbour, worst | at least 0 % | 2.48 % | 3.27 % |
| DNL of the current into m0, worst | above -1 LSB | -0.31 to +0.31 LSB | -0.38 to +0.41 LSB |
| LSB of the current into m0 | | 32.3 to 34.2 nA | 24.3 to 25.6 nA |
| DAC compliance, least | | 723 mV | 1174 mV |
| bias block saturation margin, least | | 208 mV | 229 mV |

Every sample is monotonic around its nearest code and every sample meets the tuning rows.

## Crossings (`make crossings`)

Fast and hot at 3.0 V (ff_hot_low), and each process corner with the passives of the opposite side (res wcs and cap bcs on ss, res bcs and cap wcs on ff). Slow and cold at 3.0 V is the corner ss_cold itself. Nominal circuit, no mismatch.

| figure | limit | ff_hot_low | ss_cold_swapped | ss_hot_swapped | ff_cold_swapped | ff_hot_swapped |
|---|---|---|---|---|---|---|
| THD (dB) | at most -55 | -71.9 | -71.3 | -71.4 | -71.6 | -73.0 |
| nearest code | | 28 | 17 | 32 | 22 | 43 |
| tuning error (%) | at most 3.5 | 1.01 | 0.02 | 0.73 | 1.39 | 0.17 |
| largest step (%) | at most 7 | 2.39 | 3.75 | 2.13 | 2.98 | 1.65 |
| smallest step (%) | at least 0 | 2.34 | 3.66 | 2.10 | 2.93 | 1.63 |
| DAC compliance (mV) | | 466 | 438 | 304 | 1131 | 966 |
| bias saturation margin (mV) | at least 50 | 311 | 122 | 258 | 208 | 329 |
| differential phase margin (deg) | at least 50 | 69.5 | 74.0 | 69.2 | 75.5 | 70.7 |
| common-mode phase margin (deg) | at least 50 | 63.8 | 80.2 | 63.9 | 71.0 | 55.3 |
| bias loop phase margin (deg) | at least 50 | 80.2 | 78.2 | 80.6 | 80.9 | 82.5 |
| start-up (us) | at most 50 | 1.20 | 4.31 | 1.30 | 0.75 | 0.64 |
| DAC DNL, worst (LSB) | | 0.003 | 0.009 | 0.009 | 0.008 | 0.004 |
| gate node pole, lowest (kHz) | | 478 | 331 | 517 | 547 | 1112 |

The gate node pole comes from the `ratio` testbench of `signoff/rarray.toml` at the same crossings. No block stopped working and no row was missed at a crossing, so no crossing is kept as a row. The least margins are the common-mode phase margin at ff_hot_swapped (55.3 deg) and the bias saturation margin at ss_cold_swapped (122 mV).

## THD under mismatch (`make thd-mismatch`)

Thirty fixed-seed mismatch samples of the `thd` testbench at each of the five corners, each at its own nearest code, 1.0 Vppd out at 20 kHz. The output and summing-node common-mode tones are the 20 kHz components of (outp + outn) / 2 and (x1p + x1n) / 2.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| THD, nominal (dB) | at most -55 | -75.5 | -76.8 | -72.4 | -68.2 | -71.9 |
| THD, worst sample (dB) | at most -55 | -60.1 | -58.9 | -64.6 | -56.3 | -62.2 |
| THD, best sample (dB) | | -75.7 | -76.8 | -72.6 | -69.3 | -72.1 |
| HD2, worst sample (dB) | | -60.3 | -59.1 | -65.3 | -57.0 | -62.7 |
| HD3, worst sample (dB) | | -73.1 | -72.8 | -72.3 | -64.7 | -71.4 |
| samples above -65 dB (stretch) | | 6 of 30 | 8 of 30 | 1 of 30 | 20 of 30 | 4 of 30 |
| nearest code over the samples | | 21 to 29 | 23 to 31 | 47 to 55 | 10 to 17 | 24 to 29 |
| output common-mode tone, largest (mV) | | 0.72 | 0.72 | 0.72 | 0.72 | 0.72 |
| summing-node common-mode tone, largest (mV) | | 2.17 | 2.53 | 1.41 | 2.86 | 1.65 |
| numerical floor (dB) | | -158.0 | -158.2 | -157.9 | -158.1 | -157.9 |

Every one of the 150 samples meets the specification's -55 dB, the worst by 1.3 dB (ff_cold, seed 30). The worst samples are HD2-dominated, and their HD2 follows the summing-node tone, which the cells' own mismatch leaves there (see the entry on THD under mismatch in `doc/failures.md`). The stretch goal of -65 dB is missed by two thirds of the samples at ff_cold and by some at every other corner. CI holds ten of these samples at ff_cold in row thd_mismatch (worst -59.3 dB in `.ci/run` of c1c8c82).

With 10 and 20 pF and 9 um cells these figures are worse than with 7.5 and 15 pF and 6.8 um cells (`make thd-mismatch` at commit e84d82b): the worst sample at ff_cold went from -57.5 to -56.3 dB, the samples above -65 dB there from 14 to 20, the largest summing-node tone from 2.36 to 2.86 mV and the output tone from 0.49 to 0.72 mV. The cause has not been run down. One candidate, not yet simulated, is the larger integrating capacitors' load on both OTAs, which may lower the gain of their common-mode loops at 20 kHz.

## Model corner files (`make model-corners`)

The `model` bench at the five corners, on 2026-12-25 on the sources of commit ecfa9d5 (the circuits of c1c8c82; the later commit changed only the simulator's operating-point options), array extracted. It wrote the corner files now in `model/corners/`. The model's figures are tagged model, the transistors' schematic.

| corner | transistors' nearest code | transistors (kHz) | model (kHz) | fc_error_pct, worst of 19 codes | law fit error (%) | W_T1, W_T2 (MHz) | I_STEP (nA) | I_PEDESTAL (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 296.92 | 295.80 | 0.60 | 0.15 | 22.9, 23.5 | 16.71 | 2.018 |
| ss_cold | 27 | 297.20 | 296.21 | 0.58 | 0.20 | 24.1, 24.7 | 17.03 | 2.505 |
| ss_hot | 51 | 298.32 | 296.25 | 0.70 | 0.15 | 16.0, 16.5 | 25.65 | 3.419 |
| ff_cold | 14 | 305.29 | 304.27 | 0.69 | 0.26 | 31.0, 31.6 | 12.54 | 1.354 |
| ff_hot | 27 | 301.24 | 299.48 | 0.69 | 0.17 | 20.5, 20.8 | 18.89 | 1.828 |

The planted fault `dac_bit2_gate` ran in `.ci/run` of commit c1c8c82: fc_error_pct read 10.46% at tt, 10.36% at ss_cold, 3.72% at ss_hot, 17.87% at ff_cold and 9.33% at ff_hot, and row model failed at every corner.

## Model sweeps (`make model-sweeps`)

The model over all 64 codes at each corner, on the corner files of the run above (model).

| corner | code 0 (kHz) | code 63 (kHz) | nearest code | its error (%) | largest step (%) | least step (%) |
|---|---|---|---|---|---|---|
| tt | 120.1 | 613.1 | 26 | 1.19 | 4.98 | 1.46 |
| ss_cold | 114.1 | 602.7 | 27 | 1.26 | 4.87 | 1.57 |
| ss_hot | 94.3 | 347.1 | 52 | 0.15 | 3.65 | 1.24 |
| ff_cold | 152.6 | 1034.1 | 14 | 1.43 | 6.09 | 1.69 |
| ff_hot | 122.9 | 559.0 | 27 | 0.17 | 4.63 | 1.32 |

Every corner rises with every code. The largest step is from code 0 to 1 and the least from 62 to 63.

## Start-up search under mismatch (`make autotune-mismatch`)

The full run (30 samples at tt and at ff_cold) has not been made: one whole-circuit search with the logic co-simulated takes about 16 minutes of one core, so the 60 samples take about 16 core-hours. A first part was run by hand on commit 17f8225 (schematic, array extracted): `signoff sim signoff/orrery_tune.toml autotune --corner tt,ff_cold --samples 2 -j 6`, seeds 1 and 2 beside the nominal runs, on a machine that was finishing a sign-off run at the same time.

| run | picked code | nearest code | picked less nearest | error (%) | time to done (us) |
|---|---|---|---|---|---|
| tt nominal | 26 | 25 | +1 | 1.63 | 146.2 |
| tt seed 1 | 27 | 26 | +1 | 2.89 | 146.2 |
| tt seed 2 | 25 | 24 | +1 | 1.76 | 146.2 |
| ff_cold nominal | 13 | 14 | -1 | 2.20 | 132.9 |
| ff_cold seed 1 | 13 | 14 | -1 | 2.61 | 132.9 |
| ff_cold seed 2 | failed | | | | |

Every finished run ended within 3.5%, on the nearest code's neighbour: one code above it at tt and one below at ff_cold, as in the nominal runs. tt seed 1 came closest to the limit at 2.89%. ff_cold seed 2 gave no figure: its transient stopped with `timestep too small` at node iref 27.1 us into the search (after its first operating point had fallen back to the transient one). This is the same stop that the `decision` testbench meets on high-tone edges (`doc/failures.md`). The whole-circuit testbench cannot rerun its transient, since d_cosim cannot load Icarus twice in one process. The stop is a failure of this run, and its cause is not found.

Before this part, the search's accuracy under mismatch was known only from the model. The logic's testbench at ff_cold with the pedestal moved -3, +3 and +7 steps, and a sweep of shifts from -3 to +7 steps in quarter steps outside the bench, ended within 3.5% of 300 kHz every time.

## Core time of the sign-off

`.ci/run` of commit c10219f on a clean clone with an empty HOME, on 2026-12-27 from 03:56, took 2869 s and exited 0, with nothing else running on the 8-core machine. Both configurations ended SIGNOFF PASS. The table is read by `tools/core_time.py` from the run folders in `build/signoff/`: each run is one ngspice process on one core, from the netlist signoff writes at its start to the last file it writes. The array's configuration ran beside the filter's for its first five minutes, so the machine held about twice as many processes as cores then, and those spans overstate the core time.

| testbench | runs | core-s | longest (s) |
|---|---|---|---|
| spec/autotune | 5 | 4181 | 868 |
| spec/dc | 150 | 3887 | 75 |
| spec/thd | 15 | 3078 | 303 |
| faults/dac_bit2_gate/run/spec/model | 5 | 1147 | 442 |
| spec/model | 5 | 702 | 149 |
| spec/decision | 5 | 688 | 154 |
| spec/dc_range | 25 | 675 | 32 |
| faults/comparator_swap/run/spec/decision | 5 | 670 | 145 |
| spec/function | 5 | 667 | 143 |
| spec/startup_undriven | 5 | 575 | 128 |
| spec/stability | 5 | 518 | 113 |
| spec/startup | 5 | 499 | 110 |
| spec/compare | 1 | 404 | 404 |
| spec/tune | 5 | 396 | 88 |
| spec/flow | 1 | 126 | 126 |
| spec/noise | 5 | 125 | 29 |
| faults/dead_pedestal/run/spec/function | 1 | 115 | 115 |
| faults/logic_early_polarity/run/spec/logic | 1 | 53 | 53 |
| spec/logic | 1 | 14 | 14 |
| spec/power | 1 | 11 | 11 |
| all | 251 | 18531 | |

The array's configuration, beside it:

| testbench | runs | core-s | longest (s) |
|---|---|---|---|
| spec/ratio | 150 | 1839 | 23 |
| all | 150 | 1839 | |

In all the sign-off took about 18500 core-s (309 core-minutes) against the budget of about 200, down from 34500 in the run of commit 37a1f1a and about 47800 in that of 50a2abd. No operating point of the spec check's testbenches fell back to the transient one. `dc` costs 26 s for each sample against 67 s, because Newton's method converges from the corner's nodesets at every code where gmin and source stepping used to run first. The whole-circuit search is still the longest run, 800 to 870 s for each corner, nearly all of it in the transient of nine comparisons or fewer, and its runs start about 20 minutes into the sign-off, once the locked rows' runs have been handed out. The spec check took 2142 s and the faults 626 s after it. The planted fault dac_bit2_gate costs more than the model row itself (442 s at ss_cold), because its miswired DAC leaves the corner's nodesets off at some codes: gmin stepping ran on 10 to 16 of its points at each corner, and 2 points at ss_cold fell back to the transient operating point in that deliberately broken copy.
