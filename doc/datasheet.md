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
 RF pin --Lg 5.6 nH (off-chip)-- rf_g --||Cdc--+----------------- M1 gate
                                  |            |  cal_in --||Cc-- (calibration tone)
                pad and ESD diodes+            +--||Cex-- M1 source
 ibias 100 uA --> [bias 1:50] --R_B------------+
                                                M1, source -- Ls 0.8 nH
 vdd --Ld 1.2 nH--+-- M2 (cascode) drain = out --> mixer input pair
                  +-- [bank: 15 units + fixed] <-- code[3:0]
                  +-- [detector] --> [sampler A/B, swap] --> [StrongARM, SR latch] --> decide
                                        ^ track_a, track_b, swap, strobe                 |
                       clk 50 MHz --> [peak_search, clock gated after done] <-------------+
```

The core (M1, M2, Cex, the bias and the bank) is drawn and extracted. The
inductors are lumped models: Lg off-chip with Q 30, Ls and Ld on-chip with
Q 10. `rf_g` is a bond pad with the kit's 2 kV ESD diodes to vss and vdd and
an estimated 31 fF of pad capacitance, none of them drawn.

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
the tone must be switched off. A new calibration needs a reset. The first
code (7) goes out at enable, and both holds follow it through the settling
wait.

| Step | Cycles | Time at 50 MHz |
|---|---|---|
| settling wait | 8 | 160 ns |
| each search step | 10 | 200 ns |
| whole calibration, four steps | 49 at most | 0.98 us |

![Calibration](plots/calibration.png)

## Electrical characteristics

Every figure below comes from the sign-off run of `bash .ci/run` on a fresh
clone of commit 83d6ea1 (2026-12-25), unless its source says otherwise. Min
and max are taken over the four corners of the locked limits: tt (1.20 V,
27 C), ss_hot (1.08 V, 85 C, on-chip inductors x1.1), ff_cold (1.32 V, -40 C,
x0.9) and ss_cold (1.08 V, -40 C, x0.9). Typ is tt. "Extracted" means the
drawn core extracted with capacitance only, with the inductors as lumped
models, the RF pad and its ESD diodes as the kit's models, and the detector,
sampler, comparator and the logic's buffers as schematics.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Supply voltage | 1.08 | 1.20 | 1.32 | V | specification |
| Temperature | -40 | 27 | 85 | C | specification |
| Voltage gain at 2.44 GHz, RF pin to the mixer-loaded output | 20.04 | 20.44 | 20.89 | dB | `whole`, AC at the chosen code, extracted |
| Voltage gain after calibration, transient | 19.51 | 20.01 | 20.40 | dB | `whole`, transient with the logic, extracted |
| Gain peak frequency after calibration | 2.410 | 2.442 | 2.470 | GHz | `whole`, extracted |
| S11, worst from 2.40 to 2.48 GHz | -11.38 | -11.38 | -10.24 | dB | `whole`, extracted |
| Noise figure at 2.44 GHz | 1.02 | 1.46 | 1.94 | dB | `whole`, `.noise`, extracted |
| Rollett K, least from 0.5 to 8 GHz at codes 0, chosen and 15 | 14.3 | 15.3 | 17.2 | | `whole`, extracted |
| abs(Delta), greatest from 0.5 to 8 GHz at the same codes | 0.974 | 0.977 | 0.981 | | `whole`, extracted |
| Input IP3, worst of three levels, 2.40 and 2.41 GHz tones | | -7.29 | | dBm | `iip3`, extracted |
| Supply power while amplifying, mixer excluded | 4.48 | 5.64 | 6.70 | mW | `whole`, extracted |
| Core current before enable | 4.08 | 4.64 | 4.98 | mA | `whole`, extracted |
| Calibration time from enable | 0.965 | 0.965 | 0.965 | us | `whole`, extracted with the logic |
| Gain of the chosen code below the best code | 0.00 | 0.00 | 0.02 | dB | `whole`, extracted |
| Chosen code | 2 | 6 | 13 | | `whole` (ss_hot 2, ff_cold 13, ss_cold 12) |
| Detector drop at the peak code with the tone | 301 | 359 | 371 | mV | `whole`, extracted |
| Tank resonance at code 0 | 2.580 | 2.808 | 3.088 | GHz | `whole`, extracted |
| Tank resonance at code 15 | 1.968 | 2.156 | 2.392 | GHz | `whole`, extracted |
| Held level against settled, worst kind of code change | 0.05 | 0.09 | 0.40 | mV | `settle`, extracted |
| Detector supply current at 150 mV input | 71 | 91 | 118 | uA | `detector`, schematic (`signoff sim` on e60f19b) |
| Comparator and sampler offset, 3-sigma tails of 16 samples | -4.45 | | 4.07 | mV | `offsets`, schematic |

The specification's limits are at least 15 dB of gain, S11 of -8 dB or
better, a noise figure of 3.5 dB or less, K above 1 with abs(Delta) below 1,
calibration within 1.2 us with a loss of 0.5 dB or less, and 8.4 mW or less at
typical. The stretch limits are a noise figure of 2.5 dB on the schematic at
typical and an input IP3 of -10 dBm.

## Input pad and device descriptions

`rf_g` carries the kit's diodevss_2kv and diodevdd_2kv and 31 fF for an 80 um
TopMetal2 pad (20.7 fF of area and 10.0 fF of edge at the kit's Magic
extraction figures of 3.23 aF/um2 and 31.2 aF/um). At typical the pad and the
diodes cost 0.08 dB of noise figure (1.45 against 1.37 dB with them taken out
of the same network, code 6). The input network is tuned with them in place:
taken out, Zin at 2.44 GHz moves from 29.5 - j2.7 to 37.3 - j14.8 ohm and S11
from -11.4 to -12.0 dB (design run of the AC deck on the extracted core).

The kit describes the same devices in four ways that disagree on their
capacitances and gate resistance, and the match and the gain peak are held
under each, every description at its own code of most gain at 2.44 GHz
(`match`, `signoff sim` on the sources of 5d4b402, same circuit):

| Description | S11 worst (dB) | Gain peak (GHz) | Gain (dB) | NF (dB) |
|---|---|---|---|---|
| (a) extracted fingers, default model | -12.5 to -9.1 | 2.408 to 2.462 | 19.8 to 20.9 | 1.02 to 1.94 |
| (b) schematic devices with the extracted wiring | -11.5 to -10.3 | 2.424 to 2.454 | 20.2 to 20.8 | 1.01 to 1.90 |
| (c) extracted fingers, RF model | -12.0 to -9.7 | 2.444 to 2.474 | 19.5 to 20.6 | 1.00 to 1.85 |
| (d) schematic devices, RF model | -11.5 to -10.5 | 2.420 to 2.448 | 19.7 to 20.5 | 1.69 to 2.79 |

The ranges run over the four corners and, for (a) and (c), the on-chip
inductors at the corner's spread and at 0.9 and 1.1 times. The peak of (c)
sits 38 to 44 MHz above that of (a) at ss_hot and up to 38 MHz at tt,
against the project's own 20 MHz (pending).

## Area

| Block | Area (um2) | Source |
|---|---|---|
| `lna_core` (M1, M2, Cex, Cdc, bias, bank, Cf, Rq) | 13,233 | drawn, bounding box |
| Supply decoupling, 10 pF cap_cmim | about 7,000 | estimated, 81 um square plate with its border |
| Sampler, two 0.6 pF holds and switches | about 1,500 | estimated, device areas with 30 % for wiring |
| Detector | about 1,100 | estimated, device areas doubled for wiring |
| Comparator | about 600 | estimated, device areas doubled for wiring |
| Calibration coupling Cc | about 80 | estimated |
| `peak_search`, placed and routed | 16,512 | the flow's 128.5 um square die, 4,558 um2 of cells |
| RF pad, 80 um square | 6,400 | pad only, ESD diodes not estimated |

The IP without the pad is about 40,000 um2, of which only the core is drawn.

## Calibration tone at the RF pin

The calibration tone reaches the RF pin through the M1 gate and the gate
inductor for the 1 us of calibration. Its level at the pin, with the pin
terminated in 50 ohm, over the last comparison of the calibration
(`whole`, extracted, 0.45 V bench tone):

| Corner | Tone at the pin (mV peak) | Power into 50 ohm (dBm) | Tone at `out` (mV peak) |
|---|---|---|---|
| tt | 21.8 | -23.2 | 150 |
| ss_hot | 23.2 | -22.7 | 153 |
| ff_cold | 20.2 | -23.9 | 146 |
| ss_cold | 20.5 | -23.8 | 133 |

The receiver must tolerate this, or the antenna path must be isolated during
calibration. The tone is switched off at `done`, and the logic's own clock
stops there too, so no edge of the gated clock follows `done` at any corner
(`whole`, row clock_gate).

## Model

The real-number model (`model/naptune_model.sv`, described in the README)
is fitted at each corner from the core and offset benches and the chain deck
of the detector and sampler, and compared with the whole circuit's code sweep
at 2.44 GHz and with the chain deck's held levels. The figures below are the
model's, from the model bench in the sign-off run of 83d6ea1 with the
extracted core. Its calibrations run
the inductance at 0.9, 1.0 and 1.1 times with cap_cmim at 0.9, 1.0 and 1.1,
and the resonance at code 0, code 15 and half a code outside each with
offsets of plus and minus 5 mV.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Largest gain error of the 16 codes (dB) | 0.13 | 0.14 | 0.12 | 0.11 | 1 |
| Worst calibration loss (dB) | 0.058 | 0.011 | 0.019 | 0.051 | 0.5 |
| Worst calibration time (us) | 0.97 | 0.97 | 0.97 | 0.97 | 1.2 |
| Gain peak after calibration (GHz) | 2.413 to 2.464 | 2.409 to 2.450 | 2.437 to 2.465 | 2.438 to 2.478 | 2.41 to 2.47 (pending) |
| Held level against the chain deck, worst (mV) | 0.16 | 0.31 | 0.17 | 0.19 | 1 |
| Noise figure parameter (dB) | 1.46 | 1.94 | 1.02 | 1.10 | |

Each hold follows the chain as fitted at that corner from the chain deck of
the detector and sampler, so it keeps the part of each step that its track
leaves.
`make calibration-record` runs the model over many more cases (offsets from
-6 to 6 mV, inductance from 0.85 to 1.15, every quarter code of peak
position), and its record is `doc/calibration_record.md`.

## Logic

`peak_search` is 337 cells of the kit's standard-cell library after
synthesis, among them 28 flip-flops and the clock gate. Through the stock
OpenROAD flow (`flow/flow.tcl`) it places and routes on a 128.5 um square die
at 54 % utilization (4,558 um2 of cells). With 5 % derates, the worst setup
slack is 7.17 ns and the worst hold slack 0.112 ns over the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners, and detailed routing leaves
no violation. The logic bench around the model passes all 43 of its cases,
and the reset test finds no unknown output.

## Plots

The plots come from `make datasheet` at typical on the extracted core, run on
the sources of commit f16306f, before the RF pad, Cex and the new input
network. They were not made again for this circuit and show the earlier
one's curves: the model bench's core runs for the gain at every code, and
`whole` for the noise figure, S11 and the calibration. The calibration plot
averages the detector over 2 ns.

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
- The inductors, the RF pad, its ESD diodes and the package are lumped
  models or left out. The pad's capacitance is an estimate from the kit's
  Magic extraction figures, because the kit's bondpad model is empty.
- The logic's layout from the flow is not checked by LVS, because the flow's
  own `make lvs` fails as installed, and it is not merged with the core.
- The model's holds follow one pole whose time constant is a line in the
  held level, fitted from the chain deck at each corner, and keep within
  0.31 mV of that deck's held levels (row model_hold). At ss_cold with `det`
  near 0.54 V the sampler's gate settles in about 14 ns instead of 7 to
  10 ns (a short deck of the detector and sampler, schematic), which the
  `settle` bench's levels do not reach.
- The A-B ripple that the holds keep at their hold instants (the model
  bench's `ripple_ab_mv`, 2.2 to 5.9 mV over the corners, largest at
  ff_cold) is printed but not in the model.
- IIP3 is simulated at typical only, on the schematic and on the extracted
  core.
- Calibration restarts only through reset. A supply or temperature change
  after calibration is not tracked.
