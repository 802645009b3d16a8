# Naptune datasheet

Naptune is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on
IHP SG13G2. It is an inductively degenerated sg13_lv cascode with an LC load
tank that tunes itself at power-up. A 4-bit cap_cmim bank sets the tank
capacitance, and a peak-search state machine picks the code with the most gain
at 2.44 GHz, so that ±10 % spread of the inductors and the spread of cap_cmim
leave the gain peak inside 2.40 to 2.48 GHz. The output drives a mixer's input
pair directly.

## Block diagram

```
 RF pin --Lg 8.7 nH (off-chip)-- rf_g --||Cdc--+----------------- M1 gate
                                               |  cal_in --||Cc-- (calibration tone)
 ibias 100 uA --> [bias 1:50] --R_B------------+
                                                M1, source -- Ls 0.36 nH
 vdd --Ld 1.2 nH--+-- M2 (cascode) drain = out --> mixer input pair
                  +-- [bank: 15 units + fixed] <-- code[3:0]
                  +-- [detector] --> [sampler A/B, swap] --> [StrongARM, SR latch] --> decide
                                        ^ track_a, track_b, swap, strobe                 |
                       clk 50 MHz --> [peak_search, clock gated after done] <-------------+
```

The core (M1, M2, the bias and the bank) is drawn and extracted. The inductors
are lumped models: Lg off-chip with Q 30, Ls and Ld on-chip with Q 10.

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| `rf_g` | naptune | input | gate pad, from the RF pin through the off-chip gate inductor |
| `out` | naptune | output | tank node, at vdd in DC, to the mixer input pair |
| `cal_in` | naptune | input | calibration tone at 2.44 GHz from a 50 ohm source, coupled to the M1 gate |
| `ibias` | naptune | input | 100 uA reference current into the bias mirror |
| `vdd`, `vss` | both | supply | 1.08 to 1.32 V |
| `clk` | peak_search | input | 50 MHz clock |
| `rst_n` | peak_search | input | asynchronous reset, low active |
| `enable` | peak_search | input | starts the calibration once after reset |
| `decide` | naptune to peak_search | internal | comparator result |
| `code[3:0]` | peak_search to naptune | internal | bank code, 1 switches a unit in |
| `track_a`, `track_b`, `swap`, `strobe` | peak_search to naptune | internal | sampler and comparator control |
| `done` | peak_search | output | calibration finished, the code holds until reset |

## Power-up and calibration

The supply comes up first and `ibias` is applied. `rst_n` is released, the
calibration tone is switched on at `cal_in`, and `enable` is asserted once the
gate bias has settled (in the benches the supply ramps from 10 to 30 ns, reset
is released at 100 ns, the tone starts at 250 ns and `enable` rises at
400 ns). The machine then waits 8 cycles for the detector and runs up to four
steps of a binary search. Each step tracks code m on hold A for 3 cycles and
code m + 1 on hold B for 3 cycles, and strobes the comparator twice with its
inputs in both orders (4 cycles). Two agreeing decisions halve the range, and
two that disagree stop the search as a tie. `done` rises at most 49 cycles
(0.98 us) after `enable`, the code holds, the logic stops its own clock, and
the tone must be switched off. A new calibration needs a reset.

| Step | Cycles | Time at 50 MHz |
|---|---|---|
| settling wait | 8 | 160 ns |
| each search step | 10 | 200 ns |
| whole calibration, four steps | 49 at most | 0.98 us |

![Calibration](plots/calibration.png)

## Electrical characteristics

Every figure below comes from the sign-off run of `bash .ci/run` on a fresh
clone of commit f16306f (2026-12-24), unless its source says otherwise. Min
and max are taken over the four corners of the locked limits: tt (1.20 V,
27 C), ss_hot (1.08 V, 85 C, on-chip inductors x1.1), ff_cold (1.32 V, -40 C,
x0.9) and ss_cold (1.08 V, -40 C, x0.9). Typ is tt. "Extracted" means the
drawn core extracted with capacitance only, with the inductors as lumped
models and the detector, sampler, comparator and the logic's buffers as
schematics.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Supply voltage | 1.08 | 1.20 | 1.32 | V | specification |
| Temperature | -40 | 27 | 85 | C | specification |
| Voltage gain at 2.44 GHz, RF pin to the mixer-loaded output | 23.89 | 24.16 | 24.63 | dB | `whole`, AC at the chosen code, extracted |
| Voltage gain after calibration, transient | 23.29 | 23.49 | 23.87 | dB | `whole`, transient with the logic, extracted |
| Gain peak frequency after calibration | 2.414 | 2.418 | 2.444 | GHz | `whole`, extracted |
| S11, worst from 2.40 to 2.48 GHz | -11.28 | -11.28 | -10.29 | dB | `whole`, extracted |
| Noise figure at 2.44 GHz | 0.84 | 1.13 | 1.41 | dB | `whole`, `.noise`, extracted |
| Noise figure at 2.44 GHz, schematic | | 1.15 | | dB | `make nf-schematic` on the sources of f16306f, schematic (its gain peak sits at 2.52 GHz) |
| Rollett K, least from 0.5 to 8 GHz | 7.54 | 7.74 | 9.94 | | `whole`, extracted |
| abs(Delta), greatest from 0.5 to 8 GHz | 0.974 | 0.975 | 0.978 | | `whole`, extracted |
| Input IP3, 2.40 and 2.41 GHz tones | | -1.27 | | dBm | `iip3`, extracted, and `make iip3` on the schematic at commit 8be92ac (same figure) |
| Supply power while amplifying, mixer excluded | 4.61 | 5.82 | 6.90 | mW | `whole`, extracted |
| Core current before enable | 4.23 | 4.83 | 5.18 | mA | `whole`, extracted |
| Calibration time from enable | 0.965 | 0.965 | 0.965 | us | `whole`, extracted with the logic |
| Gain of the chosen code below the best code | 0.00 | 0.01 | 0.10 | dB | `whole`, extracted |
| Chosen code | 1 | 6 | 13 | | `whole` (ss_hot 1, ff_cold 13, ss_cold 12) |
| Detector drop at the peak code with the tone | 288 | 357 | 371 | mV | `whole`, extracted |
| Sampler and comparator offset, 3 sigma of 16 samples | -4.16 | -4.00 to 3.75 | 3.90 | mV | `offsets`, schematic |
| Tank resonance at code 0 | 2.572 | 2.816 | 3.112 | GHz | `whole`, extracted |
| Tank resonance at code 15 | 1.972 | 2.156 | 2.388 | GHz | `whole`, extracted |
| Core area (bounding box) | | 13,215 | | um2 | layout |

The specification's limits are at least 15 dB of gain, S11 of -8 dB or
better, a noise figure of 3.5 dB or less, K above 1 with abs(Delta) below 1,
calibration within 1.2 us with a loss of 0.5 dB or less, and 8.4 mW or less at
typical. The stretch limits are a noise figure of 2.5 dB on the schematic at
typical and an input IP3 of -10 dBm.

## Calibration tone at the RF pin

The calibration tone reaches the RF pin through the M1 gate and the gate
inductor for the 1 us of calibration. Its level at the pin, with the pin
terminated in 50 ohm, over the last comparison of the calibration
(`whole`, extracted):

| Corner | Tone at the pin (mV peak) | Power into 50 ohm (dBm) | Tone at `out` (mV peak) |
|---|---|---|---|
| tt | 15.5 | -26.2 | 155 |
| ss_hot | 17.6 | -25.1 | 167 |
| ff_cold | 13.9 | -27.2 | 147 |
| ss_cold | 14.4 | -26.8 | 133 |

The receiver must tolerate this, or the antenna path must be isolated during
calibration. The tone is switched off at `done`, and the logic's own clock
stops there too, so no edge of the gated clock follows `done` at any corner
(`whole`, row clock_gate).

## Model

The real-number model (`model/naptune_model.sv`, described in the README)
is fitted at each corner from the core, detector and offset benches, and
compared with the whole circuit's code sweep at 2.44 GHz. Its calibrations run
the inductance at 0.9, 1.0 and 1.1 times with cap_cmim at 0.9, 1.0 and 1.1,
and the resonance at code 0, code 15 and half a code outside each with
offsets of plus and minus 5 mV.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Largest gain error of the 16 codes (dB) | 0.12 | 0.15 | 0.14 | 0.14 | 1 |
| Worst calibration loss (dB) | 0.022 | 0.093 | 0.056 | 0.030 | 0.5 |
| Worst calibration time (us) | 0.97 | 0.97 | 0.97 | 0.97 | 1.2 |
| Gain peak after calibration (GHz) | 2.412 to 2.449 | 2.404 to 2.457 | 2.420 to 2.449 | 2.430 to 2.461 | 2.40 to 2.48 |
| Noise figure parameter (dB) | 1.13 | 1.41 | 0.84 | 0.90 | |

With the 8 mismatch samples at typical, each with its measured offsets, the
worst loss is 0.019 to 0.024 dB. `make calibration-record` runs the model over
many more cases (offsets from -6 to 6 mV, inductance from 0.85 to 1.15, every
quarter code of peak position). Its record, `doc/calibration_record.md`,
shows no miss, a worst loss of 0.095 dB and gain peaks from 2.404 to
2.480 GHz where the bank can reach the band.

## Logic

`peak_search` is 337 cells of the kit's standard-cell library after
synthesis, among them 28 flip-flops and the clock gate. Through the stock
OpenROAD flow (`flow/flow.tcl`) it places and routes on a 128.5 um square die
at 54 % utilization (4,558 um2 of cells). With 5 % derates, the worst setup
slack is 7.36 ns and the worst hold slack 0.118 ns over the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners, and detailed routing leaves
no violation. The logic bench around the model passes all 43 of its cases,
and the reset test finds no unknown output.

## Plots

The plots come from `make datasheet` at typical on the extracted core, run on
the sources of commit f16306f: the model bench's core runs for the gain at
every code, and `whole` for the noise figure, S11 and the calibration. The
calibration plot averages the detector over 2 ns.

![Gain at every code](plots/gain_codes.png)

![Noise figure and S11](plots/noise_s11.png)

![Core layout](lna_core_layout.png)

## Not verified

- Noise of the clocked parts. ngspice has no periodic noise analysis and its
  devices are silent in a transient, so the noise figure is an estimate from
  `.noise` on the small-signal circuit at the chosen code, with the logic
  idle. Clock and tone coupling into the band after calibration is not
  simulated beyond the gated clock's edge count.
- The detector, sampler and comparator are schematics with estimated wire
  loads. Only the core is drawn, and its extraction carries capacitance only.
- The inductors, pads, ESD and the package are lumped models or left out.
- The logic's layout from the flow is not checked by LVS, because the flow's
  own `make lvs` fails as installed, and it is not merged with the core.
- The model's detector settles to first order. The detector's dip when the
  bank code changes (about 0.5 V at typical, see the calibration plot) is not
  in the model, so the model's calibrations do not cover it. The transistor
  calibrations at the four corners include it.
- IIP3 is simulated at typical only, on the schematic and on the extracted
  core.
- Calibration restarts only through reset. A supply or temperature change
  after calibration is not tracked.
