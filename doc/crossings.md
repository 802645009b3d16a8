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
| early | 6.6674e-10..1.0801 | 4.5807e-08..1.0793 | 2.076e-09..1.08 | 4.0085e-08..1.32 |
| late | 8.5752e-10..1.08 | 4.6314e-08..1.0793 | 2.5972e-09..1.08 | 4.0269e-08..1.32 |
| settle_mv | 2.067 | 0.016 | 1.422 | 0.001 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bank drains, worst distance from their final level 20 ns after a code change | at most 10 | 2.067 | mV | ss_cold_wcs | 0.001 | 2.067 | met on the schematic |

### core

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| best_gain_db | 19.894 | 19.757 | 19.497 | 19.381 |
| code0_ghz | 2.572 | 3.068 | 3.072 | 2.564 |
| code15_ghz | 1.964 | 2.38 | 2.38 | 1.964 |
| monotonic | 1 | 1 | 1 | 1 |
| step_max_pct | 2.3885 | 2.2667 | 2.3968 | 2.3962 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| best-code gain of the core with its inductors and the mixer pair | at least 15 | 19.381 | dB | ff_cold_wcs | 19.381 | 19.894 | met on the schematic |
| every code lowers the tank resonance | at least 1 | 1 |  | ss_cold_wcs | 1 | 1 | met on the schematic |

### settle

| Figure | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| short | 0.55323..0.73449 | 0.58205..0.65256 | 0.66094..0.72607 | 0.54723..0.79857 |
| long | 0.45704..0.7418 | 0.58163..0.65334 | 0.66013..0.72758 | 0.54009..0.80096 |
| det_idle | 0.93076 | 0.72636 | 0.80067 | 1.0299 |
| tone_s | 2.7147e-9 | 4.3269e-9 | 4.0998e-9 | 2.9293e-9 |
| tone_c | -4.9059e-9 | 2.6665e-9 | 2.6665e-9 | -5.1339e-9 |
| residue_0to7_mv | -3.3036 | 0.0089 | -0.0485 | -0.0741 |
| residue_7to8_mv | -7.3121 | 0.4154 | 0.8027 | -2.3901 |
| residue_8to3_mv | 96.193 | -0.7801 | -1.5162 | 7.1465 |
| residue_3to4_mv | 42.622 | -0.6795 | -1.1908 | 4.5723 |
| residue_mv | 96.193 | 0.7801 | 1.5162 | 7.1465 |
| held_7_mv | 696.05 | 601.27 | 677.34 | 748.28 |
| held_8_mv | 741.8 | 581.63 | 660.13 | 800.96 |
| held_3_mv | 457.04 | 653.34 | 727.58 | 540.09 |
| held_4_mv | 552.21 | 640.46 | 715.69 | 587.49 |
| det_idle_mv | 930.76 | 726.36 | 800.67 | 1029.9 |
| tone_mv | 112.14 | 101.65 | 97.814 | 118.22 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held detector level against its settled value at the hold instant, worst kind of code change | at most 1 | 96.193 | mV | ss_cold_wcs | 0.7801 | 96.193 | missed on the schematic |

Gain from the pin to `out` at 2.44 GHz (dB) and tank resonance (GHz) of every code:

| Code | ss_cold_wcs | ff_hot_1v08 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| 0 | 19.32 / 2.572 | 12.94 / 3.068 | 12.68 / 3.072 | 18.85 / 2.564 |
| 1 | 19.83 / 2.512 | 13.52 / 3.000 | 13.27 / 3.004 | 19.28 / 2.504 |
| 2 | 19.89 / 2.452 | 14.19 / 2.932 | 13.94 / 2.932 | 19.38 / 2.444 |
| 3 | 19.54 / 2.404 | 14.77 / 2.876 | 14.52 / 2.880 | 19.08 / 2.396 |
| 4 | 18.80 / 2.352 | 15.47 / 2.820 | 15.21 / 2.820 | 18.50 / 2.348 |
| 5 | 17.87 / 2.304 | 16.15 / 2.764 | 15.90 / 2.768 | 17.68 / 2.300 |
| 6 | 16.86 / 2.260 | 16.87 / 2.716 | 16.62 / 2.716 | 16.78 / 2.256 |
| 7 | 15.95 / 2.224 | 17.49 / 2.672 | 17.25 / 2.676 | 15.93 / 2.220 |
| 8 | 14.81 / 2.180 | 18.24 / 2.620 | 17.99 / 2.624 | 14.86 / 2.176 |
| 9 | 13.95 / 2.144 | 18.80 / 2.580 | 18.55 / 2.584 | 14.03 / 2.140 |
| 10 | 13.08 / 2.108 | 19.32 / 2.540 | 19.06 / 2.544 | 13.20 / 2.104 |
| 11 | 12.39 / 2.080 | 19.59 / 2.508 | 19.35 / 2.508 | 12.52 / 2.076 |
| 12 | 11.66 / 2.048 | 19.76 / 2.472 | 19.50 / 2.472 | 11.83 / 2.044 |
| 13 | 11.01 / 2.020 | 19.69 / 2.440 | 19.44 / 2.440 | 11.19 / 2.016 |
| 14 | 10.37 / 1.992 | 19.45 / 2.404 | 19.19 / 2.408 | 10.57 / 1.988 |
| 15 | 9.84 / 1.964 | 19.08 / 2.380 | 18.83 / 2.380 | 10.04 / 1.964 |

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
| code | 1 | 13 |
| cal_us | 0.965202 | 0.965163 |
| tran_gain_db | 19.442 | 20.172 |
| power_mw | 4.26948 | 6.12885 |
| core_pre_ma | 3.93582 | 4.59576 |
| cal_out_mv | 155.763 | 141.463 |
| cal_pin_mv | 23.4297 | 20.2955 |
| cal_swing_mv | 324.187 | 317.676 |
| gain_db | 19.9133 | 20.8033 |
| peak_ghz | 2.446 | 2.44 |
| nf_db | 1.9775 | 1.04203 |
| s11_db | -11.1621 | -11.3465 |
| k_min | 14.0248 | 16.8282 |
| delta_max | 0.980726 | 0.978221 |
| k_chosen | 15.9757 | 17.7928 |
| delta_chosen | 0.97882 | 0.977266 |
| code0_ghz | 2.58 | 3.08 |
| code15_ghz | 1.968 | 2.384 |
| cal_loss_db | 0.0429 | 0.0 |
| clock_edges | 0 | 0 |

## Failures

- settle: signoff sim exited non-zero: child process exited abnormally

## Run

| Date | Command | Tree | Run time |
|---|---|---|---|
| 2026-12-24 18:51 UTC | `make crossings` | commit 82e2c39 | 35 min 31 s |

At most 3 ngspice runs went at once, each on one thread. The whole runs took 10 min (ss_hot) and 10 min (ff_cold).
