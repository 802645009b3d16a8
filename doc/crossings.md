# Corner crossings

In the locked corners the devices and the passives move together. ss_hot pairs slow devices with slow resistors and capacitors and the largest inductors, and ff_cold pairs the fast ones. The crossings below take the other combinations that the supply, temperature, process and passive ranges allow. A block that works only because its devices and passives track each other fails here first. Each block bench runs once at every crossing, and the whole circuit calibrates with mismatch at ss_hot and ff_cold.

These runs are not part of CI. They come from `make crossings`, which runs `scripts/crossings.tcl` on the configuration `crossings/crossings.toml`. lna_core is the Magic layout extracted with capacitance only (parasitics c), as in `signoff/naptune.toml`, and the detector, sampler and comparator are schematics.

## Corners

| Corner | Devices | Supply | Temperature | Res, cap and HBT | On-chip inductors |
|---|---|---|---|---|---|
| ss_cold_wcs | ss | 1.08 V | -40 C | wcs | x1.1 |
| ff_hot_1v08 | ff | 1.08 V | 85 C | bcs | x0.9 |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs | x0.9 |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs | x1.1 |
| ss_hot | ss | 1.08 V | 85 C | wcs | x1.1 |
| ff_cold | ff | 1.32 V | -40 C | bcs | x0.9 |

ss_hot and ff_cold are the locked corners of `signoff/naptune.limits.toml`, copied for the calibration runs.

## Block benches

Each bench ran through `signoff sim crossings/crossings.toml BENCH --corner ss_cold_wcs,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs -j 3`, with its logs under `build/crossings/BENCH`. A limit comes from `signoff/naptune.toml` or its locked limits. Only a row that holds at every corner judges a crossing, and a value in bold misses it. A row held at typical alone is listed with its corner for reference.

### detector

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| swing150_mv | 250 mV min | 383.4 | 257.2 | 269.1 | 421.9 |
| monotonic | 1 min | 1 | 1 | 1 | 1 |
| settle_ns | 60 ns max | 56.56 | 34.02 | 36.07 | 53.28 |
| ripple_mv |  | 8.704 | 9.289 | 8.752 | 10.15 |
| idd_ua |  | 65.56 | 81.84 | 80.77 | 80.97 |

### offsets

The bench ran 4 mismatch samples (seeds 1 to 4) at each crossing, and each cell gives the least and the greatest sample. The 3-sigma line below rests on those 4 samples, fewer than the row asks for, so it is a rough check that judges nothing.

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| offset_swap0_mv |  | -1.734 to 1.828 | -1.547 to 1.734 | -1.641 to 1.734 | -1.547 to 1.922 |
| offset_swap1_mv |  | -2.016 to 1.547 | -2.203 to 1.453 | -2.109 to 1.547 | -2.297 to 1.266 |
| offset_mv | -5.0 to 5.0 mV, 3 sigma, tt, ss_hot, ff_cold, ss_cold | -1.641 to 1.922 | -1.5 to 1.969 | -1.594 to 1.922 | -1.406 to 2.062 |
| hold_keep_pct |  | 86.75 to 86.77 | 84.27 to 84.29 | 84.42 to 84.48 | 87.17 to 87.25 |
| cin_ff |  | 56.23 to 56.32 | 57.74 to 57.91 | 56.42 to 56.52 | 55.94 to 56.03 |

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| offset_mv, 3 sigma about the mean of 4 samples | -5.0 to 5.0 mV, 3 sigma, tt, ss_hot, ff_cold, ss_cold | 5.842 | 5.708 | 5.754 | 5.847 |

### bank

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| settle_mv | 10 mV max | 2.069 | 0.016 | 1.421 | 0.001 |

### core

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| best_gain_db | 15 dB min, tt | 23.39 | 22.29 | 21.44 | 23.39 |
| code0_ghz |  | 2.564 | 3.08 | 3.08 | 2.548 |
| code15_ghz |  | 1.972 | 2.372 | 2.376 | 1.968 |
| monotonic | 1 min, tt | 1 | 1 | 1 | 1 |
| step_max_pct |  | 2.396 | 2.53 | 2.527 | 2.355 |

Gain from the pin to `out` at 2.44 GHz (dB) and tank resonance (GHz) of every code:

| Code | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| 0 | 23.02 / 2.564 | 16.26 / 3.080 | 15.36 / 3.080 | 23.11 / 2.548 |
| 1 | 23.40 / 2.504 | 16.83 / 3.004 | 15.92 / 3.008 | 23.39 / 2.488 |
| 2 | 23.38 / 2.444 | 17.49 / 2.928 | 16.57 / 2.932 | 23.35 / 2.432 |
| 3 | 23.02 / 2.400 | 18.04 / 2.868 | 17.12 / 2.872 | 23.00 / 2.388 |
| 4 | 22.33 / 2.348 | 18.68 / 2.804 | 17.75 / 2.808 | 22.43 / 2.340 |
| 5 | 21.50 / 2.304 | 19.32 / 2.748 | 18.38 / 2.756 | 21.67 / 2.296 |
| 6 | 20.57 / 2.264 | 19.98 / 2.696 | 19.04 / 2.704 | 20.84 / 2.256 |
| 7 | 19.73 / 2.228 | 20.54 / 2.652 | 19.61 / 2.660 | 20.05 / 2.220 |
| 8 | 18.66 / 2.184 | 21.20 / 2.600 | 20.25 / 2.608 | 19.06 / 2.176 |
| 9 | 17.85 / 2.148 | 21.65 / 2.560 | 20.73 / 2.572 | 18.29 / 2.140 |
| 10 | 17.02 / 2.112 | 22.06 / 2.520 | 21.15 / 2.532 | 17.51 / 2.108 |
| 11 | 16.37 / 2.084 | 22.24 / 2.492 | 21.37 / 2.500 | 16.87 / 2.080 |
| 12 | 15.69 / 2.056 | 22.29 / 2.456 | 21.44 / 2.464 | 16.24 / 2.048 |
| 13 | 15.05 / 2.024 | 22.18 / 2.428 | 21.37 / 2.436 | 15.62 / 2.020 |
| 14 | 14.44 / 1.996 | 21.92 / 2.396 | 21.15 / 2.404 | 15.02 / 1.992 |
| 15 | 13.92 / 1.972 | 21.56 / 2.372 | 20.82 / 2.376 | 14.51 / 1.968 |

## Calibration with mismatch

At ss_hot and ff_cold the offsets bench ran 16 samples (`signoff sim crossings/crossings.toml offsets --corner ss_hot,ff_cold --samples 16`, logs under `build/crossings/offsets_pick`). The sample with the largest offset_mv is taken, and the larger threshold of the two strobe orders breaks a tie. The last line holds these samples to the offset row of `signoff/naptune.toml`.

| Seed | ss_hot offset_mv | ff_cold offset_mv |
|---|---|---|
| 1 | -1.594 | -1.406 |
| 2 | -0.9375 | -0.9844 |
| 3 | 1.969 | 2.109 |
| 4 | 1.781 | 1.875 |
| 5 | -0.2344 | -0.1406 |
| 6 | 0.2344 | 0.2812 |
| 7 | -0.1875 | -0.2344 |
| 8 | -0.1406 | -0.1406 |
| 9 | -0.6094 | -0.7031 |
| 10 | 1.781 | 2.109 |
| 11 | 0.75 | 0.8438 |
| 12 | -2.672 (taken) | -2.906 (taken) |
| 13 | -0.2344 | -0.375 |
| 14 | -0.7031 | -0.7031 |
| 15 | -0.4219 | -0.6562 |
| 16 | -0.9844 | -1.031 |
| 3 sigma about the mean, against -5.0 to 5.0 mV, 3 sigma, tt, ss_hot, ff_cold, ss_cold | 3.874 | 4.158 |

The whole bench then ran once at each corner with that seed. `signoff sim ... whole --samples K` would run every seed from 1 to K, so the driver starts `benches/whole.tcl` itself with what signoff gives a command bench: the header that signoff wrote for that corner and seed (taken from the offsets deck of the same sample), the netlists of lna_core, detector, sampler and comparator as signoff writes them, and the SIGNOFF_* corner variables. The two corners ran at once, with their logs under `build/crossings/whole`.

| Figure | Limit | ss_hot seed 12 | ff_cold seed 12 |
|---|---|---|---|
| code |  | 1 | 12 |
| cal_us | 1.2 us max | 0.9652 | 0.9652 |
| tran_gain_db | 15 dB min | 23.05 | 23.75 |
| power_mw | 8.4 mW max, tt | 4.393 | 6.311 |
| core_pre_ma |  | 4.065 | 4.74 |
| cal_out_mv |  | 161 | 141.1 |
| cal_pin_mv |  | 17.7 | 14.03 |
| cal_swing_mv | 250 mV min | 342.5 | 316.1 |
| gain_db | 15 dB min | 24.52 | 25.04 |
| peak_ghz | 2.40 to 2.48 GHz | 2.424 | 2.428 |
| nf_db | 3.5 dB max | 1.284 | 0.7849 |
| s11_db | -8 dB max | -11.41 | -11.36 |
| k_min | 1.0 min | 7.345 | 8.275 |
| delta_max | 1.0 max | 0.9793 | 0.9777 |
| code0_ghz | 2.48 GHz min | 2.56 | 3.096 |
| code15_ghz | 2.40 GHz max | 1.972 | 2.376 |
| cal_loss_db | 0.5 dB max | 0 | 0 |

ngspice draws each device's mismatch in turn from one random sequence, in netlist order. The sampler and the comparator come first in `naptune` and in the offsets deck, and the IP comes before the logic in `whole`, so that a seed draws the same sampler and comparator in both benches and each run above carries the offset of its seed. Operating-point runs at ss_hot and seed 1, on copies of both decks ordered this way, drew all 77 of their transistors alike. Before that order, the comparator's input pair differed by -0.45 mV in threshold in the offsets deck and by +0.63 mV in the whole deck.

## Misses and failures

Every figure was printed, and none missed a limit that holds at every corner.

## Run

| Date | Command | Netlists | Tree | Run time |
|---|---|---|---|---|
| 2026-12-24 06:10 UTC | `make crossings` | lna_core extracted, the rest schematic | commit 8be92ac | 29 min 23 s |

At most 3 ngspice runs went at once, each on one thread. The whole runs took 15 min 24 s (ss_hot) and 14 min 48 s (ff_cold).
