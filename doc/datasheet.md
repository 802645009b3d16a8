# Naptune datasheet

Naptune is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on
IHP SG13G2. It is an inductively degenerated sg13_lv cascode with an LC load
tank that tunes itself at power-up. A 4-bit cap_cmim bank sets the tank
capacitance, and a peak-search state machine picks the code under which a
2.44 GHz calibration tone swings the tank the most. The gain peak stays
inside 2.40 to 2.48 GHz at every corner, but over the whole spread of the
inductors (±10 %) and cap_cmim some codes that the search can keep peak up
to 15 MHz below the band (Peak placement). The output drives a mixer's input
pair directly.

## Block diagram

```
 RF pin --Lg 5.7 nH (off-chip)-- rf_g --||Cdc--+----------------- M1 gate
                                  |            |  cal_in --||Cc-- (calibration tone)
                pad and ESD diodes+            +--||Cex-- M1 source
 ibias 100 uA --> [bias 1:50] --R_B------------+
                                                M1, source -- Ls 0.8 nH
 vdd --Ld 0.96 nH-+-- M2 (cascode) drain = out --> mixer input pair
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
clone of commit 4e027ee (2026-12-26), unless its source says otherwise. Min
and max are taken over the four corners of the locked limits: tt (1.20 V,
27 C), ss_hot (1.08 V, 85 C, on-chip inductors and cap_cmim x1.1), ff_cold
(1.32 V, -40 C, x0.9) and ss_cold (1.08 V, -40 C, x0.9). Typ is tt.
"Extracted" means the drawn core extracted with capacitance only, with the
inductors as lumped models, the RF pad and its ESD diodes as the kit's
models, and the detector, sampler, comparator and the logic's buffers as
schematics.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Supply voltage | 1.08 | 1.20 | 1.32 | V | specification |
| Temperature | -40 | 27 | 85 | C | specification |
| Voltage gain at 2.44 GHz, RF pin to the mixer-loaded output | 20.63 | 21.12 | 21.93 | dB | `whole`, AC at the chosen code, extracted |
| Voltage gain after calibration, transient | 20.19 | 20.57 | 21.40 | dB | `whole`, transient with the logic, extracted |
| Gain peak frequency after calibration | 2.420 | 2.444 | 2.462 | GHz | `whole`, extracted |
| Gain peak of every code the search can keep | 2.410 | 2.410, 2.444 | 2.461 | GHz | `whole`, extracted, codes ranked by the calibration tone at `out` |
| S11, worst from 2.40 to 2.48 GHz | -11.55 | -11.55 | -10.49 | dB | `whole`, extracted |
| Noise figure at 2.44 GHz | 1.00 | 1.45 | 1.93 | dB | `whole`, `.noise`, extracted |
| Rollett K, least from 0.5 to 8 GHz at codes 0, chosen and 15 | 10.4 | 11.6 | 13.8 | | `whole`, extracted |
| abs(Delta), greatest from 0.5 to 8 GHz at the same codes | 0.983 | 0.985 | 0.988 | | `whole`, extracted |
| Input IP3, worst of three levels, 2.40 and 2.41 GHz tones | | -0.76 | | dBm | `iip3`, extracted, clean-clone CI run of e3f1fd2; third-order products rise 2.78 dB per dB |
| Supply power while amplifying, mixer excluded | 4.48 | 5.65 | 6.71 | mW | `whole`, extracted |
| Core current before enable | 4.10 | 4.67 | 5.01 | mA | `whole`, extracted |
| Calibration time from enable | 0.965 | 0.965 | 0.965 | us | `whole`, extracted with the logic |
| Gain of the chosen code below the best code | 0.00 | 0.00 | 0.00 | dB | `whole`, extracted |
| Chosen code | 2 | 6 | 12 | | `whole` (ss_hot 2, ff_cold 12, ss_cold 12) |
| Detector drop at the peak code with the tone | 348 | 402 | 437 | mV | `whole`, extracted |
| Tank resonance at code 0 | 2.584 | 2.816 | 3.104 | GHz | `whole`, extracted |
| Tank resonance at code 15 | 1.956 | 2.144 | 2.376 | GHz | `whole`, extracted |
| Held level against settled, worst kind of code change | 0.06 | 0.13 | 0.44 | mV | `settle`, extracted |
| Detector supply current at 150 mV input | 71 | 91 | 118 | uA | `detector`, schematic (`signoff sim` on e60f19b) |
| Comparator and sampler offset, 3-sigma tails of 16 samples | -2.37 | | 2.72 | mV | `offsets`, schematic |

The specification's limits are at least 15 dB of gain, S11 of -8 dB or
better, a noise figure of 3.5 dB or less, K above 1 with abs(Delta) below 1,
calibration within 1.2 us with a loss of 0.5 dB or less, and 8.4 mW or less at
typical. The stretch limits are a noise figure of 2.5 dB on the schematic at
typical and an input IP3 of -10 dBm.

## Peak placement

The search ranks the codes by the level of the calibration tone at `out`,
which is what the detector reads. The tone enters at the M1 gate and the bank
hangs on `out` alone, so this ranks the codes as the tank's impedance at
2.44 GHz does. It is not the gain from the RF pin: the pin's voltage moves
with the code by about 0.1 dB a code, because `out` reaches the gate back
through the cascode, so the tone favours the higher code of a pair by 0.1 to
0.15 dB against the gain. The search can keep the code with the most tone
and every code whose tone lies within a dead zone of it: the offset row's
3.5 mV, twice the settle row's 1 mV and the A-B ripple that the holds keep
at their hold instants, over the detector's slope at the tone. The tank's
loaded Q, Q_T, is 6.9 to 8.0 at the chosen codes (a design calculation on
the model's fitted tank parameters), with Ld of 0.96 nH at a Q of 10 setting
about three quarters of the tank's loss, and the code step near the chosen
codes is 28 to 52 MHz.

| Figure | tt | ss_hot | ff_cold | ss_cold | ss_hot, inductors at 1.03 of nominal |
|---|---|---|---|---|---|
| Detector slope at the tone (mV/dB) | 73.0 | 73.5 | 79.2 | 64.9 | 67.4 |
| A-B ripple at the hold instants (mV) | 1.09 | 2.74 | 2.78 | 1.78 | 1.79 |
| Dead zone (dB) | 0.090 | 0.112 | 0.105 | 0.112 | 0.108 |
| Codes the search can keep | 6, 7 | 2 | 12, 13 | 12, 13 | 3, 4 |
| Their gain peaks (GHz) | 2.444, 2.410 | 2.420 | 2.457, 2.428 | 2.461, 2.433 | 2.441, 2.399 |
| Code kept by the calibration transient | 6 | 2 | 12 | 12 | 3 |

These are from `whole` in the sign-off run above, on the extracted core. The
last column is the crossing of codes 3 and 4, where code 4 has 0.023 dB more
tone than code 3 and peaks 1.25 MHz below the band. Over the whole spread
about nominal the band does not hold yet: `make peak-spread`
(`doc/peak_spread.md`, AC runs of the extracted core with the inductors and
cap_cmim in steps of 0.005 from 0.90 to 1.10 of nominal) finds a code that
the search can keep peaking below 2.40 GHz at 284 of 6,724 points, all with
cap_cmim at 0.96 of nominal or more, down to 2.385 GHz at ff_cold, and none
above 2.4725 GHz. The model's calibrations over the same spread in steps of
0.05, at the sample's offset and at plus and minus 3.5 mV with either sign
of the ripple, keep every peak inside 2.404 to 2.478 GHz (the model's
figures, `doc/calibration_record.md` for more cases).

## Input pad and device descriptions

`rf_g` carries the kit's diodevss_2kv and diodevdd_2kv and 31 fF for an 80 um
TopMetal2 pad (20.7 fF of area and 10.0 fF of edge at the kit's Magic
extraction figures of 3.23 aF/um2 and 31.2 aF/um). On the earlier input
network at typical the pad and the diodes cost 0.08 dB of noise figure (1.45
against 1.37 dB with them taken out of the same network, code 6, design run
of the AC deck on the extracted core), and the input network is tuned with
them in place.

The kit describes the same devices in four ways that disagree on their
capacitances and gate resistance, and the match and the gain peak are held
under each, every description at its own code of most gain at 2.44 GHz
(`match`, in the sign-off run above):

| Description | S11 worst (dB) | Gain peak (GHz) | Gain at 2.44 GHz, worst (dB) | NF, worst (dB) |
|---|---|---|---|---|
| (a) extracted fingers, default model | -8.9 | 2.412 to 2.462 | 20.2 | 1.94 |
| (b) schematic devices with the extracted wiring | -10.6 | 2.434 to 2.454 | 20.8 | 1.90 |
| (c) extracted fingers, RF model | -9.8 | 2.432 to 2.460 | 20.7 | 1.85 |
| (d) schematic devices, RF model | -10.7 | 2.426 to 2.462 | 20.3 | 2.78 |

The ranges run over the four corners and, for (a) and (c), the on-chip
inductors at the corner's spread and at 0.9 and 1.1 times, where (a) reaches
-8.9 dB at ss_hot with the inductors at 0.9 times. Each description
keeps its own best code, so the peaks of (b) and (c) sit up to 22 and 34 MHz
from that of (a) wherever the two keep codes a step apart, against the
project's own 20 MHz (pending).

## Area

| Block | Area (um2) | Source |
|---|---|---|
| `lna_core` (M1, M2, Cex, Cdc, bias, bank, Cf) | 14,884 | drawn, bounding box |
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
| tt | 21.8 | -23.2 | 163 |
| ss_hot | 23.1 | -22.7 | 165 |
| ff_cold | 20.2 | -23.9 | 162 |
| ss_cold | 20.5 | -23.8 | 146 |

The receiver must tolerate this, or the antenna path must be isolated during
calibration. The tone is switched off at `done`, and the logic's own clock
stops there too, so no edge of the gated clock follows `done` at any corner
(`whole`, row clock_gate).

## Model

The real-number model (`model/naptune_model.sv`, described in the README)
is fitted at each corner from the core and offset benches and the chain deck
of the detector and sampler, and compared with the whole circuit's code sweep
at 2.44 GHz and with the chain deck's held levels. The figures below are the
model's, from the model bench in the sign-off run of 4e027ee with the
extracted core. Its calibrations run the inductance and cap_cmim each at
0.90 to 1.10 of nominal in steps of 0.05, with cap_cmim moving the input
stage and the calibration tone as well as the tank, at the sample's offset
and at plus and minus 3.5 mV with either sign of the A-B ripple as a hold
error, and the resonance at code 0, code 15 and half a code outside each.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Largest gain error of the 16 codes (dB) | 0.16 | 0.14 | 0.16 | 0.17 | 1 |
| Worst calibration loss (dB) | 0.084 | 0.074 | 0.089 | 0.051 | 0.5 |
| Worst calibration time (us) | 0.97 | 0.97 | 0.97 | 0.97 | 1.2 |
| Gain peak after calibration (GHz) | 2.407 to 2.469 | 2.420 to 2.478 | 2.404 to 2.467 | 2.419 to 2.472 | 2.41 to 2.47 (pending) |
| Held level against the chain deck, worst (mV) | 0.31 | 0.35 | 0.14 | 0.48 | 1 |
| A-B ripple at the hold instants, chain deck (mV) | 3.10 | 2.30 | 6.99 | 1.08 | |
| Noise figure parameter (dB) | 1.45 | 1.93 | 1.00 | 1.08 | |

Each hold follows the chain as fitted at that corner from the chain deck of
the detector and sampler, so it keeps the part of each step that its track
leaves.
`make calibration-record` runs the model over many more cases (offsets from
-6 to 6 mV over the spread, inductance at 0.85 and 1.15, every quarter code
of peak position), and its record is `doc/calibration_record.md`.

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
the sources of this landing's circuit: the model bench's core runs for the
gain at every code, and `whole` for the noise figure, S11 and the
calibration. The calibration plot averages the detector over 2 ns.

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
  held level, fitted from the chain deck at each corner (row model_hold).
  The A-B ripple at the hold instants enters the model's calibrations as a
  fixed hold error of either sign, not as a waveform.
- The model's input stage and tone follow cap_cmim linearly from one run
  with the MIM capacitance 10 % up, and are used from 0.82 to 1.22 of each
  corner's own cap_cmim. The detector, the holds and Ls keep the corner's
  own values over the spread.
- IIP3 is simulated at typical only, on the schematic and on the extracted
  core.
- Over the whole spread of the inductors and cap_cmim, the codes the search
  can keep come from AC runs (`make peak-spread`), with the A-B ripple taken
  from the model's parameters, not from a calibration transient at each
  point.
- Calibration restarts only through reset. A supply or temperature change
  after calibration is not tracked.
