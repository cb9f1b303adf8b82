# Runs outside CI

The first three runs below are too long for CI. Each was made once with the Makefile target named in its heading, on 2026-12-25 on commit e84d82b, with the resistor array extracted from its layout and the other blocks from their schematics. signoff labels such mixed runs schematic. Their figures come from the transistors, none from the model. The runs of the model follow them.

## Mismatch of the tuning path (`make tune-mismatch`)

Thirty fixed-seed mismatch samples at tt and at ff_cold, the corner with the least step margin. Each sample finds its own nearest code. The `dnl` testbench steps the DAC through all 64 codes with the bias block and the array, and measures each step of the current into m0 against the mean step.

| figure | limit | tt | ff_cold |
|---|---|---|---|
| nearest code | | 18 to 26 | 8 to 14 |
| corner of the nearest code | | 296.1 to 304.1 kHz | 294.2 to 305.8 kHz |
| error of the nearest code, worst | at most 3.5 % | 1.35 % | 1.95 % |
| largest step to a neighbour, worst | at most 7 % | 3.12 % | 4.55 % |
| smallest step to a neighbour, worst | at least 0 % | 2.44 % | 3.77 % |
| DNL of the current into m0, worst | above -1 LSB | -0.31 to +0.31 LSB | -0.38 to +0.41 LSB |
| LSB of the current into m0 | | 32.3 to 34.2 nA | 24.3 to 25.6 nA |
| DAC compliance, least | | 725 mV | 1177 mV |
| bias block saturation margin, least | | 207 mV | 228 mV |

Every sample is monotonic around its nearest code and every sample meets the tuning rows.

## Crossings (`make crossings`)

Fast and hot at 3.0 V (ff_hot_low), and each process corner with the passives of the opposite side (res wcs and cap bcs on ss, res bcs and cap wcs on ff). Slow and cold at 3.0 V is the corner ss_cold itself. Nominal circuit, no mismatch.

| figure | limit | ff_hot_low | ss_cold_swapped | ss_hot_swapped | ff_cold_swapped | ff_hot_swapped |
|---|---|---|---|---|---|---|
| THD (dB) | at most -55 | -72.4 | -72.6 | -71.9 | -72.1 | -73.5 |
| nearest code | | 24 | 15 | 29 | 20 | 39 |
| tuning error (%) | at most 3.5 | 1.16 | 0.78 | 0.27 | 1.05 | 0.08 |
| largest step (%) | at most 7 | 2.43 | 3.72 | 2.13 | 2.93 | 1.65 |
| smallest step (%) | at least 0 | 2.39 | 3.63 | 2.09 | 2.88 | 1.63 |
| DAC compliance (mV) | | 476 | 436 | 302 | 1124 | 966 |
| bias saturation margin (mV) | at least 50 | 335 | 122 | 257 | 207 | 327 |
| differential phase margin (deg) | at least 50 | 70.3 | 74.9 | 70.1 | 76.3 | 71.4 |
| common-mode phase margin (deg) | at least 50 | 64.4 | 80.7 | 64.5 | 71.9 | 55.7 |
| bias loop phase margin (deg) | at least 50 | 80.2 | 78.2 | 80.6 | 80.9 | 82.5 |
| start-up (us) | at most 50 | 1.06 | 3.84 | 1.18 | 0.43 | 0.59 |
| DAC DNL, worst (LSB) | | 0.004 | 0.008 | 0.017 | 0.002 | 0.004 |
| gate node pole, lowest (kHz) | | 607 | 420 | 654 | 694 | 1379 |

The gate node pole comes from the `ratio` testbench of `signoff/rarray.toml` at the same crossings. No block stopped working and no row was missed at a crossing, so no crossing is kept as a row. The least margins are the common-mode phase margin at ff_hot_swapped (55.7 deg) and the bias saturation margin at ss_cold_swapped (122 mV).

## THD under mismatch (`make thd-mismatch`)

Thirty fixed-seed mismatch samples of the `thd` testbench at each of the five corners, each at its own nearest code, 1.0 Vppd out at 20 kHz. The output and summing-node common-mode tones are the 20 kHz components of (outp + outn) / 2 and (x1p + x1n) / 2.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| THD, nominal (dB) | at most -55 | -77.1 | -76.9 | -72.8 | -68.0 | -72.6 |
| THD, worst sample (dB) | at most -55 | -61.0 | -59.7 | -65.6 | -57.5 | -63.1 |
| THD, best sample (dB) | | -79.7 | -77.5 | -72.9 | -69.6 | -72.9 |
| HD2, worst sample (dB) | | -61.2 | -59.8 | -66.5 | -57.8 | -63.7 |
| HD3, worst sample (dB) | | -74.1 | -72.5 | -72.6 | -65.1 | -71.9 |
| samples above -65 dB (stretch) | | 5 of 30 | 7 of 30 | 0 of 30 | 14 of 30 | 1 of 30 |
| output common-mode tone, largest (mV) | | 0.49 | 0.49 | 0.49 | 0.49 | 0.49 |
| summing-node common-mode tone, largest (mV) | | 1.77 | 2.10 | 1.15 | 2.36 | 1.34 |
| numerical floor (dB) | | -158.0 | -158.2 | -157.9 | -158.1 | -157.9 |

Every one of the 150 samples meets the specification's -55 dB. The worst samples are HD2-dominated, and their HD2 follows the summing-node tone, which the cells' own mismatch leaves there (see the entry on THD under mismatch in `doc/failures.md`). The stretch goal of -65 dB is missed by about half of the samples at ff_cold and by some at tt and ss_cold. CI holds ten of these samples at ff_cold in row thd_mismatch.

## Model corner files (`make model-corners`)

The `model` bench at the five corners, on 2026-12-25 at commit c0049b6, array extracted. It wrote the corner files now in `model/corners/`. The model's figures are tagged model, the transistors' schematic.

| corner | transistors' nearest code | transistors (kHz) | model (kHz) | fc_error_pct, worst of 19 codes | law fit error (%) | W_T1, W_T2 (MHz) | I_STEP (nA) | I_PEDESTAL (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 23 | 303.71 | 302.47 | 0.54 | 0.15 | 23.2, 23.7 | 16.71 | 2.066 |
| ss_cold | 24 | 296.96 | 296.00 | 0.48 | 0.23 | 24.4, 24.9 | 17.02 | 2.555 |
| ss_hot | 47 | 299.29 | 297.25 | 0.69 | 0.16 | 16.3, 16.7 | 25.64 | 3.527 |
| ff_cold | 11 | 294.77 | 293.28 | 0.67 | 0.22 | 31.4, 31.8 | 12.54 | 1.380 |
| ff_hot | 24 | 301.84 | 299.73 | 0.79 | 0.10 | 20.8, 21.0 | 18.89 | 1.885 |

With the planted fault `dac_bit2_gate` applied to a copy at the same commit, `signoff sim` of the `model` bench at tt gave fc_error_pct 9.65%, with the transistors' corner frequency falling from 272.6 kHz at code 19 to 249.8 kHz at code 20, and row model missed.

## Model sweeps (`make model-sweeps`)

The model over all 64 codes at each corner, on the corner files of the run above (model).

| corner | code 0 (kHz) | code 63 (kHz) | nearest code | its error (%) | largest step (%) | least step (%) |
|---|---|---|---|---|---|---|
| tt | 137.8 | 637.7 | 23 | 0.82 | 4.53 | 1.40 |
| ss_cold | 131.4 | 629.2 | 25 | 1.24 | 4.43 | 1.50 |
| ss_hot | 109.3 | 364.7 | 48 | 0.48 | 3.27 | 1.18 |
| ff_cold | 173.3 | 1069.1 | 12 | 1.80 | 5.62 | 1.64 |
| ff_hot | 140.9 | 582.4 | 24 | 0.09 | 4.23 | 1.28 |

Every corner rises with every code. The largest step is from code 0 to 1 and the least from 62 to 63.
