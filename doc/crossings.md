# Corner crossings

In the locked corners the devices and the passives move together. ss_hot pairs slow devices with slow resistors and capacitors and the largest inductors, and ff_cold pairs the fast ones. The crossings below take the other combinations that the supply, temperature, process and passive ranges allow. A block that works only because its devices and passives track each other fails here first. Each block bench runs once at every crossing, and the whole circuit calibrates with mismatch at ss_hot and ff_cold.

These runs are not part of CI. They come from `make crossings`, which runs `scripts/crossings.tcl` on the configuration `crossings/crossings.toml`. lna_core is the Magic layout extracted with capacitance only, as in `signoff/naptune.toml`, and the detector, sampler and comparator are schematics. The configuration holds the block rows of `signoff/naptune.toml` that apply at every corner, and signoff judges them.

## Corners

| Corner | As signoff ran it | On-chip inductors |
|---|---|---|
| ss_cold_wcs | ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs | x1.1 |
| ff_hot_1v08 | ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs | x0.9 |
| ss_hot_bcs | ss, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs | x0.9 |
| ff_cold_wcs | ff, 1.32 V, -40 C, res wcs, cap wcs, hbt wcs | x1.1 |

## Block benches

Each bench ran through `signoff sim crossings/crossings.toml BENCH --corner ss_cold_wcs,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs -j 3`, with its logs under `build/crossings/BENCH`. The first table of each bench gives what signoff printed for each crossing, and the second is signoff's own table of the rows.

### detector

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| swing150_mv | 383.36 | 257.25 | 269.12 | 421.89 |
| monotonic | 1 | 1 | 1 | 1 |
| settle_ns | 56.557 | 34.016 | 36.066 | 53.279 |
| ripple_mv | 8.7043 | 9.2889 | 8.7519 | 10.146 |
| idd_ua | 65.563 | 81.838 | 80.769 | 80.965 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector swing at 150 mV peak input | at least 250 | 257.25 | mV | ff_hot_1v08 | 257.25 | 421.89 | met on the schematic |
| detector output falls at every step of input level up to 500 mV | at least 1 | 1 |  | ss_cold_wcs | 1 | 1 | met on the schematic |
| detector settling after a level step, three clock cycles | at most 60 | 56.557 | ns | ss_cold_wcs | 34.016 | 56.557 | met on the schematic |

### offsets

The bench ran 4 mismatch samples (seeds 1 to 4) at each crossing, and each cell gives the least and the greatest sample. The offset row of `signoff/naptune.toml` asks for 16 samples at the locked corners, so it is not in this configuration.

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| offset_swap0_mv | -1.7344..1.8281(sigma 1.87) | -1.5469..1.7344(sigma 1.77) | -1.6406..1.7344(sigma 1.78) | -1.5469..1.9219(sigma 1.85) |
| offset_swap1_mv | -2.0156..1.5469(sigma 1.83) | -2.2031..1.4531(sigma 1.84) | -2.1094..1.5469(sigma 1.86) | -2.2969..1.2656(sigma 1.81) |
| offset_mv | -1.6406..1.9219(sigma 1.85) | -1.5..1.9688(sigma 1.8) | -1.5938..1.9219(sigma 1.82) | -1.4062..2.0625(sigma 1.82) |
| hold_keep_pct | 86.754..86.767(sigma 0.00563) | 84.27..84.291(sigma 0.0111) | 84.419..84.476(sigma 0.0234) | 87.173..87.248(sigma 0.032) |
| cin_ff | 56.23..56.321(sigma 0.0416) | 57.743..57.91(sigma 0.0684) | 56.424..56.517(sigma 0.0426) | 55.944..56.028(sigma 0.039) |

### bank

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| early | 5.9287e-10..1.0801 | 4.57e-08..1.0793 | 1.9659e-09..1.08 | 4.0013e-08..1.32 |
| late | 8.3893e-10..1.08 | 4.6315e-08..1.0793 | 2.5973e-09..1.08 | 4.0249e-08..1.32 |
| settle_mv | 2.069 | 0.016 | 1.421 | 0.001 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bank drains, worst distance from their final level 20 ns after a code change | at most 10 | 2.069 | mV | ss_cold_wcs | 0.001 | 2.069 | met on the schematic |

### core

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| best_gain_db | 23.395 | 22.292 | 21.442 | 23.386 |
| code0_ghz | 2.564 | 3.08 | 3.08 | 2.548 |
| code15_ghz | 1.972 | 2.372 | 2.376 | 1.968 |
| monotonic | 1 | 1 | 1 | 1 |
| step_max_pct | 2.3962 | 2.53 | 2.5266 | 2.3548 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| best-code gain of the core with its inductors and the mixer pair | at least 15 | 21.442 | dB | ss_hot_bcs | 21.442 | 23.395 | met on the schematic |
| every code lowers the tank resonance | at least 1 | 1 |  | ss_cold_wcs | 1 | 1 | met on the schematic |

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

At ss_hot and ff_cold the offsets bench ran 16 samples (logs under `build/crossings/offsets_pick`), and the sample with the largest offset_mv is taken.

| Seed | ss_hot offset_mv | ff_cold offset_mv |
|---|---|---|
| 1 | -1.594 | -1.406 |
| 2 | -0.938 | -0.984 |
| 3 | 1.969 | 2.109 |
| 4 | 1.781 | 1.875 |
| 5 | -0.234 | -0.141 |
| 6 | 0.234 | 0.281 |
| 7 | -0.188 | -0.234 |
| 8 | -0.141 | -0.141 |
| 9 | -0.609 | -0.703 |
| 10 | 1.781 | 2.109 |
| 11 | 0.750 | 0.844 |
| 12 | -2.672 (taken) | -2.906 (taken) |
| 13 | -0.234 | -0.375 |
| 14 | -0.703 | -0.703 |
| 15 | -0.422 | -0.656 |
| 16 | -0.984 | -1.031 |

`benches/whole.tcl` then ran once at each corner with that seed, outside signoff, which would run every seed up to it. It got the header that signoff wrote for that corner and seed in the offsets deck and the cells' netlists as signoff wrote them, with its logs under `build/crossings/whole`. ngspice draws mismatch in netlist order, and the sampler and comparator come first in both benches, so each run carries the offset of its seed. These figures are printed, not judged. The rows of `signoff/naptune.toml` judge `whole` at the locked corners without mismatch.

| Figure | ss_hot seed 12 | ff_cold seed 12 |
|---|---|---|
| code | 1 | 12 |
| cal_us | 0.965203 | 0.965163 |
| tran_gain_db | 23.0505 | 23.748 |
| power_mw | 4.39284 | 6.31138 |
| core_pre_ma | 4.06509 | 4.73957 |
| cal_out_mv | 161.025 | 141.088 |
| cal_pin_mv | 17.6981 | 14.0273 |
| cal_swing_mv | 342.467 | 316.135 |
| gain_db | 24.5171 | 25.0368 |
| peak_ghz | 2.424 | 2.428 |
| nf_db | 1.28442 | 0.784933 |
| s11_db | -11.412 | -11.3551 |
| k_min | 7.34463 | 8.27521 |
| delta_max | 0.979297 | 0.977683 |
| code0_ghz | 2.56 | 3.096 |
| code15_ghz | 1.972 | 2.376 |
| cal_loss_db | 0.0 | 0.0 |

## Failures

Every run finished and printed its figures.

## Run

| Date | Command | Tree | Run time |
|---|---|---|---|
| 2026-12-24 06:44 UTC | `make crossings` | commit 3ccef2d with uncommitted changes in crossings/crossings.toml | 28 min 58 s |

At most 3 ngspice runs went at once, each on one thread. The whole runs took 13 min (ss_hot) and 13 min (ff_cold).
