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
| swing150_mv | 250 mV min | 328.3 | **227.7** | **233.6** | 369 |
| monotonic | 1 min | 1 | 1 | 1 | 1 |
| settle_ns | 60 ns max | 48.36 | 29.1 | 30.74 | 45.9 |
| ripple_mv |  | 7.995 | 9.999 | 9.27 | 9.817 |
| idd_ua |  | 84.11 | 103.2 | 102.1 | 103.6 |

### offsets

The bench ran 4 mismatch samples (seeds 1 to 4) at each crossing, and each cell gives the least and the greatest sample. The 3-sigma line below rests on those 4 samples, fewer than the row asks for, so it is a rough check.

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| offset_swap0_mv |  | -0.7031 to 0.8906 | -1.078 to 0.5156 | failed | -0.8906 to 0.6094 |
| offset_swap1_mv |  | -0.9844 to 0.7031 | -0.7031 to 1.172 | failed | -0.7969 to 0.9844 |
| offset_mv | 4.0 mV max, 3 sigma | -0.7031 to 0.9375 | -1.125 to 0.6094 | failed | -0.8906 to 0.7031 |
| hold_keep_pct |  | 91.47 to 91.54 | 90.03 to 90.09 | failed | 91.91 to 91.99 |
| cin_ff |  | 28.98 to 29.04 | 29.46 to 29.62 | failed | 28.85 to 28.9 |

| Figure | Limit | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| offset_mv, 3 sigma about the mean of 4 samples | 4.0 mV max, 3 sigma | 2.679 | 2.774 | none | 2.722 |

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
| 1 | -0.75 | -0.8438 |
| 2 | -0.7969 | -0.9375 |
| 3 | 0.7969 | 0.5625 |
| 4 | 0.8438 | 0.7031 |
| 5 | 0.2812 | 0.2812 |
| 6 | 0.7031 | 0.7969 |
| 7 | 0.8906 | 0.9844 |
| 8 | 0.6094 | 0.5625 |
| 9 | -1.969 (taken) | -1.781 |
| 10 | -0.375 | -0.5156 |
| 11 | 1.547 | 1.453 |
| 12 | 1.172 | 1.219 |
| 13 | -1.125 | -1.125 |
| 14 | 1.875 | 1.875 (taken) |
| 15 | 0.4219 | 0.3281 |
| 16 | -0.375 | -0.5156 |
| 3 sigma about the mean, against 4.0 mV max, 3 sigma | 3.36 | 3.29 |

The whole bench then ran once at each corner with that seed. `signoff sim ... whole --samples K` would run every seed from 1 to K, so the driver starts `benches/whole.tcl` itself with what signoff gives a command bench: the header that signoff wrote for that corner and seed (taken from the offsets deck of the same sample), the netlists of lna_core, detector, sampler and comparator as signoff writes them, and the SIGNOFF_* corner variables. The two corners ran at once, with their logs under `build/crossings/whole`.

| Figure | Limit | ss_hot seed 9 | ff_cold seed 14 |
|---|---|---|---|
| code |  | 1 | 12 |
| cal_us | 1.2 us max | 0.9652 | 0.9652 |
| tran_gain_db | 15 dB min | 23.19 | 24.46 |
| power_mw | 8.4 mW max, tt | 4.562 | 8.194 |
| core_pre_ma |  | 4.214 | 6.144 |
| cal_out_mv |  | 164.2 | 158.7 |
| cal_pin_mv |  | 17.62 | 13.53 |
| cal_swing_mv | 200 mV min | 316.5 | 336.3 |
| gain_db | 15 dB min | 24.48 | 25.02 |
| peak_ghz | 2.40 to 2.48 GHz | 2.424 | 2.428 |
| nf_db | 3.5 dB max | 1.292 | 0.7849 |
| s11_db | -8 dB max | -11.31 | -11.32 |
| k_min | 1.0 min | 7.372 | 8.242 |
| delta_max | 1.0 max | 0.9793 | 0.9777 |
| code0_ghz | 2.48 GHz min | 2.56 | 3.096 |
| code15_ghz | 2.40 GHz max | 1.972 | 2.38 |
| cal_loss_db | 0.5 dB max | 0 | 0 |

Note that a seed does not draw the same sampler and comparator in the two benches. ngspice draws each device's mismatch in turn from one random sequence, in netlist order. In `whole` the logic's buffers, the core and the detector are drawn before the sampler, and in `offsets` only four buffers are, so these runs are mismatch samples of the whole circuit and do not carry the largest offset of the table above. We checked this by hand with operating-point runs at ss_hot and seed 1: the comparator's input pair differed by -0.45 mV in threshold in the offsets deck and by +0.63 mV in the whole deck. With the sampler and the comparator placed ahead of every other device in both decks, all 77 of their transistors drew the same values.

## Misses and failures

- Miss: detector.swing150_mv at ff_hot_1v08 is 227.7 mV against 250 mV min.
- Miss: detector.swing150_mv at ss_hot_bcs is 233.6 mV against 250 mV min.
- Failed: offsets at ss_hot_bcs, 1 of 4 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.41495e-07, timestep = 1.25e-21: trouble with node "xbuf_a.net1", tran simulation(s) aborted and 2 more; see build/crossings/offsets/spec/offsets/ss_hot_bcs_sample_2/run.log

## Run

| Date | Command | Netlists | Tree | Run time |
|---|---|---|---|---|
| 2026-12-24 04:28 UTC | `make crossings` | lna_core extracted, the rest schematic | commit 081cee4 with uncommitted changes in benches/bank.sp, benches/core.sp, benches/iip3.sp, benches/whole_ac.sp, benches/whole_tran.sp, signoff/naptune.toml, spice/naptune.spice, and benches/offsets.sp, signoff/naptune.toml changed while it ran | 28 min 13 s |

At most 3 ngspice runs went at once, each on one thread. The whole runs took 17 min 32 s (ss_hot) and 16 min 55 s (ff_cold).
