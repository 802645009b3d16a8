# Naptune

Naptune is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on
IHP SG13G2. It is an inductively degenerated cascode of sg13_lv nMOS devices
with an LC load tank, and the tank tunes itself at power-up. A 4-bit cap_cmim
bank sets the tank capacitance, and a peak-search state machine picks the bank
code under which a 2.44 GHz calibration tone swings the tank the most. That
keeps the gain peak inside 2.40 to 2.48 GHz at every corner, but not yet over
the whole spread of the inductors (±10 %) and cap_cmim, where some codes that
the search can keep peak up to 15 MHz below the band (Results). The supply
is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
 RF pin --Lg 5.7 nH (off-chip, Q 30)-- rf_g --||Cdc 3 pF--+------------- gate of M1
 (50 ohm)                                 |                |  cal_in --||-- Cc 65 fF
                  pad 31 fF, ESD diodes --+                +--||Cex 0.3 pF-- source of M1
         ibias 100 uA --> [bias: 1:50 mirror] --R_B 24.5k--+
                                                           M1 2 x 110/0.13 um, source -- Ls 0.8 nH (Q 10)
 vdd --Ld 0.96 nH (Q 10)-+-- M2 176/0.13 um drain = out --> mixer input pair
                         |-- [bank: 15 x 190 fF + 2.6 pF fixed] <-- code[3:0]
                         +-- [detector] --> [sampler A/B + swap] --> [StrongARM + SR latch] --> decide
                                              ^ track_a/b, swap, strobe                         |
                                  [peak_search, 50 MHz, d_cosim + sg13g2 buffers] <--------------+
```

During calibration a bench tone at 2.44 GHz enters the M1 gate through Cc. For
each step of a binary search the machine holds the detector level of code m on
hold A and that of code m + 1 on hold B, and strobes the comparator twice, with
the inputs in both orders. The detector output falls as the RF level rises, so
the lower held level belongs to the code with more gain. Two agreeing strobes
halve the range, and two that disagree mean the difference is inside the
comparator's offset, so the search stops there. Four steps and the settling
wait take 49 clock cycles (0.98 us).

The search ranks the codes by the tone at `out`, not by the gain from the
RF pin. The bank is a one-port on `out`, so the tone, which enters at the M1
gate, ranks the codes as the tank's own impedance at 2.44 GHz does. The gain
from the pin is that transfer over the pin's own voltage, and the pin's
voltage moves with the code by about 0.1 dB a code, because `out` reaches
the gate back through the cascode and the layout's coupling capacitances.
The tone therefore favours the higher code of a pair by 0.1 to 0.15 dB
against the gain, and a code kept for its tone can peak further from
2.44 GHz than the code with the most gain. The search can keep the code with
the most tone and any code whose tone lies within the dead zone of it (the
offset row's 3.5 mV, twice the settle row's 1 mV and the A-B ripple at the
hold instants, over the detector's slope at the tone).

## Results

The datasheet is [doc/datasheet.md](doc/datasheet.md).

The figures below come from the `signoff run` of `bash .ci/run` on a fresh
clone of commit 4e027ee with an empty HOME (2026-12-26), at the four corners
of the locked limits: tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, inductors
x1.1, cap_cmim x1.1), ff_cold (1.32 V, -40 C, x0.9, x0.9) and ss_cold (1.08 V,
-40 C, x0.9, x0.9), unless a row names another run. Every `whole`, `match`
and `settle` figure comes from the extracted core (`lna_core` drawn in Magic,
capacitance only, Lg, Ls and Ld put back as lumped models, the RF pad and its
ESD diodes as the kit's models), with the detector, sampler, comparator and
the logic's buffers as schematics. The `model` figures come from the model,
fitted at each corner to block runs on the extracted core, and `logic` and
`flow` from the RTL. Rows still missed are listed in `signoff/pending` with
their best figures, so the naptune configuration ends SIGNOFF OPEN, and
`signoff/lna_core.toml` ends SIGNOFF PASS.

| Row | Bench | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| Code chosen by calibration | whole | | 6 | 2 | 12 | 12 |
| Transient gain after calibration (main, main_tt) | whole | 15 dB min | 20.57 | 20.19 | 21.40 | 20.93 |
| Voltage gain at 2.44 GHz (gain) | whole | 15 dB min | 21.12 | 20.63 | 21.93 | 21.47 |
| Gain peak frequency (peak_band, own row) | whole | 2.41 to 2.47 GHz | 2.444 | 2.420 | 2.456 | 2.462 |
| Codes within the dead zone of the most gain, and their peaks (latch_peak_low, latch_peak_high, own rows) | whole | 2.40 to 2.48 GHz | 6: 2.444 | 2: 2.420 | 12: 2.457, 13: 2.428 | 12: 2.461, 13: 2.433 |
| Codes the search can keep, within the dead zone of the most tone at `out`, and their peaks (search_peak_low, search_peak_high, own rows) | whole | 2.40 to 2.48 GHz | 6: 2.444, 7: 2.410 | 2: 2.420 | 12: 2.457, 13: 2.428 | 12: 2.461, 13: 2.433 |
| The same at ss_hot with the on-chip inductors at 1.03 of nominal (search_peak_low_crossing, pending, search_peak_high_crossing, own rows) | whole | 2.40 to 2.48 GHz | | 3: 2.441, 4: 2.399 | | |
| Dead zone, and the detector's slope and A-B ripple behind it | whole | | 0.090 dB, 73.0 mV/dB, 1.09 mV | 0.112 dB, 73.5 mV/dB, 2.74 mV | 0.105 dB, 79.2 mV/dB, 2.78 mV | 0.112 dB, 64.9 mV/dB, 1.78 mV |
| S11, worst in band (s11) | whole | -8 dB max | -11.55 | -10.78 | -11.39 | -10.49 |
| Noise figure at 2.44 GHz (nf) | whole | 3.5 dB max | 1.45 | 1.93 | 1.00 | 1.08 |
| Rollett K, least over codes 0, chosen and 15 (k) | whole | 1 min | 11.6 | 10.4 | 13.8 | 11.2 |
| abs(Delta), greatest over the same codes (delta) | whole | 1 max | 0.985 | 0.988 | 0.983 | 0.985 |
| Calibration time (cal_time) | whole | 1.2 us max | 0.965 | 0.965 | 0.965 | 0.965 |
| Loss of the chosen code (cal_loss) | whole | 0.5 dB max | 0.00 | 0.00 | 0.00 | 0.00 |
| Power while amplifying (power) | whole | 8.4 mW max, tt | 5.65 | 4.63 | 6.71 | 4.48 |
| Detector drop at the peak code, Vpk (cal_swing, own row) | whole | 250 mV min | 402 | 402 | 437 | 348 |
| Tank resonance at code 0 (code0_resonance, own row) | whole | 2.48 GHz min | 2.816 | 2.584 | 3.096 | 3.104 |
| Tank resonance at code 15 (code15_resonance, own row) | whole | 2.40 GHz max | 2.144 | 1.956 | 2.372 | 2.376 |
| Core current before enable | whole | | 4.67 mA | 4.26 mA | 5.01 mA | 4.10 mA |
| Tone at the tank during calibration | whole | | 163 mV | 165 mV | 162 mV | 146 mV |
| Tone back at the RF pin during calibration | whole | | 21.8 mV | 23.1 mV | 20.2 mV | 20.5 mV |
| Noise figure, stretch (nf_stretch) | whole | 2.5 dB max, tt | 1.45 | | | |
| Gated clock edges after done (clock_gate, own row) | whole | 0 max | 0 | 0 | 0 | 0 |
| Held level against settled, worst kind (settle, own row) | settle | 1 mV max | 0.13 | 0.44 | 0.06 | 0.06 |
| Offset, 3 sigma of 16 samples (offset, own row) | offsets | -3.5 to 3.5 mV | 2.63 | 2.56 | 2.72 | 2.57 |
| Bank drains 20 ns after a code change (bank_settle, own row) | bank | 10 mV max | 0.00 | 0.68 | 0.00 | 0.03 |
| Model gain against the whole circuit, worst code (model_agree) | model | 1 dB max | 0.16 | 0.14 | 0.16 | 0.17 |
| The same at ff_cold alone, the load-inductor fault's row (model_agree_spread, own row) | model | 1 dB max | | | 0.16 | |
| Model's held level against the chain deck's, worst hold instant (model_hold, own row) | model | 1 mV max | 0.31 | 0.35 | 0.14 | 0.48 |
| Model calibration loss over the spread and the end-code cases (model_cal_loss_corners, own row) | model | 0.5 dB max | 0.084 | 0.074 | 0.089 | 0.051 |
| Model calibration time (model_cal_time_corners, own row) | model | 1.2 us max | 0.97 | 0.97 | 0.97 | 0.97 |
| Gain peak after the model's calibrations (model_peak_low, model_peak_high, own rows, pending) | model | 2.41 to 2.47 GHz | 2.407 to 2.469 | 2.420 to 2.478 | 2.404 to 2.467 | 2.419 to 2.472 |
| A-B ripple kept at the hold instants, chain deck (ripple_ab_mv) | model | | 3.10 | 2.30 | 6.99 | 1.08 |
| Detector swing at 150 mV input (detector_swing, own row) | detector | 250 mV min | 345 | 314 | 379 | 356 |
| Detector settling to 2 % (detector_settle, own row) | detector | 60 ns max | 34.0 | 41.0 | 28.7 | 29.9 |
| Input IP3, worst of -40, -35 and -30 dBm a tone, stretch (iip3; clean-clone run of e3f1fd2) | iip3 | -10 dBm min, tt | -0.76 | | | |
| Failed checks of the logic bench (logic_bench) | logic | 0 max | 0 | | | |
| Unknown outputs after reset (logic_reset) | logic | 0 max | 0 | | | |

The offset row's figure is the larger of the two 3-sigma tails: -2.37 and
2.63 mV at tt, -2.30 and 2.56 at ss_hot, -2.35 and 2.72 at ff_cold and -2.10
and 2.57 at ss_cold (the same run's samples). The
model calibration loss over 8 mismatch samples at typical (model_cal_loss)
is 0.006 to 0.121 dB and its time 0.97 us. The dead zone is the offset row's
3.5 mV, twice the settle row's 1 mV and `whole`'s own A-B ripple, over the
detector's slope at the best code's tone. Ranked by gain it takes in only
the chosen code at tt and ss_hot and codes 12 and 13 at the cold corners.
Ranked by the tone at `out`, as the search ranks, it also takes in code 7 at
tt (2.410 GHz), which is 0.026 dB below code 6 in tone but 0.17 dB below it
in gain. At ss_hot with the on-chip inductors at 1.03 of nominal, code 4 has
0.023 dB more tone than code 3 and peaks at 2.39875 GHz, 1.25 MHz below the
band, so row search_peak_low_crossing stays pending with three recorded
attempts; the calibration transient there keeps code 3 (2.441 GHz). The tank's loaded Q at the
chosen codes is 7.1, 6.9, 8.0 and 7.9 at tt, ss_hot, ff_cold and ss_cold (a
design calculation on this landing's model parameters), and the choice of
that Q, with its bound from the tie rule and the tank's load budget, is in the
design notes, section Peak placement.

The model's calibrations run the inductance and cap_cmim at 0.90 to 1.10 of
nominal, at the sample's offset and at plus and minus 3.5 mV with either sign
of the chain deck's A-B ripple as a hold error, and the end-code cases beyond
that spread. Every peak lies inside 2.40 to 2.48 GHz. The lowest, 2.404 GHz
at ff_cold, comes from inductance 0.95 and cap_cmim 1.10 of nominal with a
hold error of +7.0 mV, and the highest, 2.478 GHz at ss_hot, from inductance
1.00 and cap_cmim 0.90, where codes 8 and 9 are within 0.06 dB. Rows
model_peak_low and model_peak_high keep 2.41 and 2.47 GHz and stay pending
with their attempts (design notes, section Peak placement).

Over the whole spread on transistors the band does not hold yet. `make
peak-spread` (`doc/peak_spread.md`, extracted core, AC runs of the whole
circuit, not calibration transients) steps the on-chip inductors and every
cap_cmim from 0.90 to 1.10 of nominal in steps of 0.005 at the four corners
and ranks the codes by the tone at `out` with a dead zone from the offset
row, the settle row, the chain deck's A-B ripple and the detector's slope at
each point's tone. At 284 of its 6,724 points a code
that the search can keep peaks below 2.40 GHz (tt 62, ss_hot 55, ff_cold
167, ss_cold none), every one with cap_cmim at 0.96 of nominal or more, down
to 2.385 GHz at ff_cold, and no kept code peaks above 2.4725 GHz. This
stands in `signoff/pending` (peak_spread). The design notes, section Ranking
by the calibration tone, give the cause and the attempts.

The `match` bench runs four descriptions of the core's devices, each at its
own code of most gain at 2.44 GHz: (a) the extracted fingers in the kit's
default MOS model, which is what `whole` simulates, (b) the schematic's
multi-finger devices with the extracted wiring, (c) the extracted fingers in
the kit's RF model, and (d) the schematic's devices in the RF model. The
figures below are from the same sign-off run, at each corner's own inductor
spread ((a) and (c) also run at 0.9 and 1.1, and the ranges include them).

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| S11 worst in band, (b) | -8 dB max | -11.7 | -11.1 | -11.5 | -10.6 |
| S11 worst in band, (c) | -8 dB max | -12.4 | -9.8 | -12.1 | -11.5 |
| Gain peak, (a) | | 2.428 to 2.444 | 2.412 to 2.420 | 2.454 to 2.456 | 2.458 to 2.462 |
| Gain peak, (b) | 2.40 to 2.48 GHz | 2.454 | 2.434 | 2.434 | 2.440 |
| Gain peak, (c) | 2.40 to 2.48 GHz | 2.432 to 2.460 | 2.442 to 2.454 | 2.442 to 2.448 | 2.448 to 2.454 |
| Gain at 2.44 GHz, (b), (c) and (d), worst | 15 dB min | 20.8 | 20.3 | 20.7 | 21.1 |
| Noise figure, (b), (c) and (d), worst | 3.5 dB max | 2.22 | 2.78 | 1.67 | 1.74 |
| Peak of (b) from (a) (match_shift_schematic, pending) | 20 MHz | 10 | 14 | -22 | -22 |
| Peak of (c) from (a) (match_shift_rf, pending) | 20 MHz | -8 to 32 | 30 to 34 | -12 to -8 | -10 to -8 |
| Peak of (d) from (a) | 20 MHz | 2 | 6 | 0 | 0 |

Every match row holds except the two shift rows, which are pending. Each
description is judged at its own best code, so a shift row includes the code
step (28 to 52 MHz) whenever two descriptions keep different codes: at the
cold corners (b) keeps code 13 where (a) keeps 12, the two within 0.02 dB.

The stretch rows are stated on the schematic. On the extracted core at
typical `iip3` keeps code 6 and reads -0.76 dBm at worst of the three tone
levels (at -40 dBm a tone; -0.41 and +0.26 dBm at -35 and -30), 9.2 dB
inside the stretch limit, and the third-order products rise 2.78 dB per dB
(the clean-clone CI runs of e3f1fd2 and 6d507a5, the same figures). `make
iip3` and `make nf-schematic` on the schematic were not run again for this
circuit. Their last figures
(-3.81 dBm on the sources of cb0b1ac and 1.15 dB on those of f16306f) belong
to earlier input networks.

The corner crossings in `doc/crossings.md` (`make crossings` on commit
82e2c39) belong to the earlier tank, detector and sampler, and were not run
again for this circuit. The model's calibration record is
`doc/calibration_record.md` (`make calibration-record` on the model
parameters of this landing, the model's own figures). Inside the
specification's spread (4,000 runs with offsets from -6 to 6 mV and either
sign of the ripple) no run loses more than 0.5 dB or takes more than 1.2 us,
and every peak lies inside 2.40 to 2.48 GHz. Beyond it, ss_hot with the
inductance at 0.85 or 1.15 of nominal keeps a code peaking at up to
2.487 GHz in 4 of 50 runs.

CI time is budgeted per bench in runs and minutes, one ngspice thread a run,
as the Verification section of the architecture sets it. `bash .ci/run` on a
fresh clone of 6d507a5 beside the locked limits, with an empty HOME, on this
machine's 8 cores, passed its tests (631 of 631), ended SIGNOFF PASS on
`signoff/lna_core.toml` and SIGNOFF OPEN on `signoff/naptune.toml` (52 of 57
rows met, the other five pending, the lock check and all three planted
faults passed), and took 22 min 9 s (1329 s), against the 30 minutes that
CI aims at. The naptune sign-off's rows took 1199 s and its faults 123 s;
its `iip3` run took 4.8 minutes. The run of e3f1fd2 took 24 min 11 s
(1451 s), rows 1309 s and faults 137 s, the run of 7dae31c 23 min 36 s
(1416 s), rows 1276 s and faults 132 s, the run of 0be01e0 24 min 29 s
(1469 s), rows 1330 s and faults 134 s, and the run of 4e027ee 28 min 19 s
(1699 s), rows 1568 s and faults 126 s. The minutes a run below are from
the sign-off of 4e027ee, with up to eight runs at once, read
from each run folder's first and last file (for `whole`, from its transient
deck's file), beside those of the clean-clone run of 0294284, which took
12 min 54 s (774 s).

Most of the difference is `whole`. Its calibration transient now steps at an
eightieth of the carrier period instead of a fortieth, because the coarser
step moved the tank's response by about half a code (design notes, section
Ranking by the calibration tone), and a fifth run holds the crossing rows at
ss_hot. Its runs took 12.2 to 14.2 minutes in the run of 4e027ee, where the
crossing run started only when the four corners' runs ended. With the
crossing rows first among the project's own rows, in the run of 7dae31c it
started 8.4 minutes after the four corners' runs began and took 12.9
minutes, and the corners' runs took 14.6 to 15.0 minutes; it ends the
rows. The benches whose decks did not change (`settle`, `offsets`, `iip3`,
`bank`) took 1.3 to 1.6 times as long a run in the run of 4e027ee as in the
run of 0294284, so part of the rest is the machine. On a machine with 2
cores the 158 CPU-minutes of the run of 4e027ee come to about 80 minutes,
and the tests add a few, inside the 120 at which a submission stops
landing, but that was not run.

| Bench | Runs a sign-off | Budget, minutes a run | Measured, minutes a run (0294284, 4e027ee) | CPU-minutes measured (0294284, 4e027ee) |
|---|---|---|---|---|
| `whole` (calibration transient, AC deck and the detector's slope; the crossing run in 4e027ee) | 4, 5 | 10 | 6.1, 13.4 (14.2 at most) | 24.3, 67.0 |
| `model` (8 samples at tt and 4 corners, then 1 under its fault) | 12 + 1 | 1.5 | 1.8, 2.4 (3.0 at most) | 21.8, 28.8 |
| `settle` | 4 | 5 | 4.4, 6.0 (6.7 at most) | 17.4, 24.2 |
| `match` | 4 | 4 | 1.5, 2.1 (2.6 at most) | 5.9, 8.4 |
| `offsets` (16 samples at each corner) | 64 | | 0.23, 0.30 | 15.2, 19.5 |
| `iip3` | 1 | | 3.4, 5.6 | 3.4, 5.6 |
| `bank` | 4 | | 0.11, 0.18 | 0.4, 0.7 |
| `flow` | 1 | | 1.7, 2.8 | 1.7, 2.8 |
| `core` (8 samples) | 8 | | 0.05, 0.07 | 0.4, 0.6 |
| `detector` and `logic`, and their faults | | | under 0.1 | under 1 |
| total | | | | about 91, about 158 |

The tests and `signoff/lna_core.toml` (DRC, LVS, extraction and its core
row) run beside the naptune sign-off in `make test`. The transient benches
(`whole_tran.sp` and `settle`) join the extracted core's parallel fingers
into one instance each with m (design notes, section CI time). The model
bench is still over its line of 1.5 minutes with eight runs at once; a
design run at typical alone (`signoff sim` of `model` on 1e4f251, the
extracted core with the other cells as schematics) took 89 s, of which the
chain deck took 50 s,
the AC deck 12 s, the offset deck 8 s, the two core sweeps 9 s and the 141
calibrations 6 s. The chain deck keeps twenty points a carrier period,
because sixteen read another A-B ripple. The offset bench's 64 runs took
10 to 15 short transients each, 13.8 on average. Each bench's time-out
(`minutes`, 30 where none is given) is at least twice its longest measured
run here (`whole`'s 30 minutes against 14.2).

The planted circuit fault (`tests/faults/detector_coupling_unit.patch`) types
the detector's coupling capacitor 1.41 um long instead of 14.1 um, and row
detector_swing catches it. The planted layout fault
(`tests/faults/bank_pattern_typo.patch`) puts the bit 0 unit of the bank
pattern on bit 1, and LVS of `signoff/lna_core.toml` catches it. The fault
that moves a model figure (`tests/faults/load_inductor_spread.patch`) drops
the spread factor from the load inductor in the naptune top, so the whole
circuit keeps 0.96 nH while the core bench follows the corner. Row
model_agree_spread, model_agree at ff_cold alone (inductors 10 % below
nominal), catches it, so the fault reruns one model run instead of four. The
logic fault (`tests/faults/search_lower_bound.patch`) moves the search's
lower bound to the middle code instead of the one above it, so the search
repeats a pair without end, and row logic_bench catches it.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), xschem,
Icarus Verilog 13, Magic, KLayout with its Python module, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Tcl
and the `signoff` command. `make datasheet` also needs gnuplot. `signoff` is the project's
sign-off tool: it runs every bench at every corner and holds each figure to its
limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list (`signoff/pending`).

The main job, the whole circuit calibrating and amplifying at the typical
corner, with its figures printed:

```
make sim
```

The tests and the full sign-off, as CI runs them:

```
bash .ci/run
```

`make` alone builds the netlists from the schematics, the Icarus image of the
logic and the layout of the core (`build/layout/lna_core.gds`). Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws `lna_core` in Magic from `layout/lna_core.tcl` |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core (`scripts/rules.py`) |
| `make layout_png` | remakes `doc/lna_core_layout.png` from the built layout |
| `make iip3` | the two-tone test on the schematic, at typical |
| `make nf-schematic` | `whole` on the schematic at typical, for the noise figure stated there |
| `make crossings` | the block benches at the corner crossings and two calibrations with mismatch, recorded in `doc/crossings.md` |
| `make model-parameters` | the model bench at the four corners, whose fitted parameters go to `model/parameters/` |
| `make calibration-record` | the model's calibrations over offsets, the passive spread about nominal and beyond it, and peak position, recorded in `doc/calibration_record.md` (about 13 min) |
| `make datasheet` | `whole` and `model` at typical, and the datasheet's plots in `doc/plots/` (about 18 min) |
| `make peak-spread` | the gain peaks of every code the search can keep over the on-chip inductors and cap_cmim at 0.90 to 1.10 of nominal in steps of 0.005, at the four corners, recorded in `doc/peak_spread.md` (about 70 min on four cores) |

A plain bench deck also runs by hand at typical, for example
`tclsh benches/run_deck.tcl benches/bank.sp`.

## Blocks

| Block | Source | Contents |
|---|---|---|
| `lna` | `xschem/lna.sch` | Cdc 3.0 pF, M1 220/0.13 um as two halves of 25 fingers of 4.4 um (as drawn), Cex 14 um cap_cmim from gate to source, cascode M2 176/0.13 um with its gate at vdd |
| `bias` | `xschem/bias.sch` | one 4.4 um finger of M1 as the mirror diode (1:50), 2 pF decoupling, R_B 24.5 kohm (rhigh) to the gate |
| `bank` | `xschem/bank.sch` | 15 units of 190 fF (11.2 um) in bits of 1, 2, 4 and 8, switches of 40 um per unit, pMOS pull-ups on the off drains driven by the code bit (about 1.3 kohm for bit 3), 41.5 um fixed capacitor (2.6 pF); no damping resistor, so the tank's loaded Q is 6.9 to 8.0 at the chosen codes (design calculation on the model parameters) |
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.tcl` | `lna`, `bias` and `bank`, the drawn block |
| `detector` | `xschem/detector.sch` | 32/0.13 um square-law nMOS biased near threshold from a 12 uA diode, about 300 fF input coupling, 7.75 kohm rppd load to vdd with about 0.22 pF of filter, and a 1 kohm rppd to `det` |
| `sampler` | `xschem/sampler.sch` | two 0.6 pF holds (20 um) through 16/32 um transmission gates with half-size dummies, each gate turning on only after two slow inverters and off at once, so one hold never closes while the other opens; swap network with break-before-make |
| `comparator` | `xschem/comparator.sch` | StrongARM with a 32/1 um input pair and a NAND SR latch |
| `naptune` | `spice/naptune.spice` | the core, the RF pad, Ls and Ld, detector, sampler, comparator, Cc (6.5 um cap_cmim) and 10 pF supply decoupling |
| `rf_pad` | `spice/rf_pad.spice` | the kit's diodevss_2kv and diodevdd_2kv on `rf_g`, and 31 fF for an 80 um TopMetal2 pad, estimated from the kit's Magic extraction figures (3.23 aF/um2 and 31.2 aF/um of edge), because the kit's bondpad model is empty |
| inductors | `spice/inductors.spice` | `ind_q10` and `ind_q30`, each an inductor with the series loss of its Q at 2.44 GHz and a small shunt capacitance |
| `peak_search` | `rtl/peak_search.sv` | the calibration state machine, run in ngspice through d_cosim with Icarus |
| `naptune_model` | `model/naptune_model.sv` | the real-number model of the analog path, with its parameters in `model/parameters/` |

`lna`, `bias` and `detector` are hand-written xschem schematics. `bank` is
hand-written apart from its 15 unit-capacitor lines and its four pull-up
lines, which throwaway scripts typed out once and which have been edited by
hand since. The `sampler` and `comparator` schematics are typed out from
their device tables by `sampler.tcl` and `comparator.tcl` in
`scripts/schematics/` (which share `cells.tcl`), and each takes the output
path and then optional `name=value` size overrides, for example
`tclsh scripts/schematics/sampler.tcl xschem/sampler.sch`. `spice/` is
hand-written. `make` netlists every schematic as a subcircuit. The layout
script is hand-written.

## Layout

`lna_core` is drawn by one Magic Tcl script that places the kit's devices
through Magic's IHP generators and wires them by painting. Its bounding box
is 14,884 um2 (signoff's area figure). The capacitors sit in one band (Cdec,
Cdc, the bank and Cf, left to right) and the transistors in a band below, with
Cex left of the input row under Cdec. M1 is split
into two 25-finger halves with the bias finger MB between them and dummy
fingers at both ends of the row, so MB sits on M1's centroid. The bank's 15
units and one dummy form a 4x4 common-centroid array (rows 2332, 3D13, 3103
and 2332 from the bottom, D the dummy), and each bit's switch and pull-up sit
below it. `out` runs on TopMetal1 from the cascode over the bank to Cf. The
inductors, the pad and its ESD diodes are not drawn (Magic extracts no ESD
diode), and the extracted core (capacitance only)
is simulated with Lg, Ls and Ld put back as lumped models.

![lna_core layout](doc/lna_core_layout.png)

`signoff run signoff/lna_core.toml` runs the kit's KLayout DRC deck, LVS with
Magic and Netgen, the extraction, and the core's own row (best-code gain with
its inductors and the mixer pair, at the four corners). `make rules` measures
LU.b and the wide-metal spacing with the project's own script, which has its
own tests on small layouts that break each rule by a known margin. The
extraction (`signoff extract signoff/lna_core.toml lna_core`, every extracted
capacitor on the net summed) adds 137 fF on `out`, 66 fF on `gate`, 90 fF on
`src` and 44, 75, 113 and 204 fF on the drains of bits 0 to 3.

## Model

`model/naptune_model.sv` is a timed real-number model of the analog path that
the logic calibrates, and it runs in Icarus with the same `peak_search` RTL at
50 MHz. The gain from the RF pin to `out` at code k and frequency f is

```
gain = gm(f) |Z| / |1 - F Z|
gm(f) = gm_peak / sqrt(1 + Q_in^2 (f/f_in - f_in/f)^2)
1/Z = 1/(r + j w L) + j w (C_par + k C_par,unit + s_mim (C_mim + k C_mim,unit)) + G + k G_unit
```

where L and r are the load inductor and its series loss, s_mim scales every
cap_cmim for the spread, gm_peak, f_in, Q_in and the calibration tone move
linearly with s_mim (Cex and Cdc are cap_cmim too), and F is the feedback from `out` to the
input through the cascode, which makes the transconductance higher where the
tank is inductive. During calibration the tone's drain current sets the
level at `out`, and each hold follows the level that the detector would
settle to at that tone through one pole, the detector's output resistance
and the sampler's transmission gate into the hold capacitor. The comparator
then judges the held difference against the sample's offset in both input
orders.

The hold chain is modelled as it is built, with the hold on `det`. With one
hold tracking, the held level v moves toward the settled level L as

```
dv/dt = (L - v) / tau(v)        tau(v) = tau_0.6 + slope (v - 0.6 V)
```

because the transmission gate has least overdrive near mid-rail, so the
pole slows as the level falls toward it. On the hold chain before this
landing's detector and sampler that took the pole at ss_hot from about 24 ns
at 0.70 V to 37 ns at 0.49 V. The present chain has almost no slope there.
During the settling wait both holds are on `det` and start empty, and they
get a fixed pole of their own. A hold therefore keeps whatever part of each
step its 3-cycle track leaves, which grows with the step, and the residue
follows each calibration's own levels. There is no separate detector pole,
because `det` alone settles much faster than the hold.

The fitted figures below are from `make model-parameters` on the sources of
this landing (`model/parameters/`), with the extracted core and the
schematics of the detector and sampler.

| Parameter | What it is | tt | ss_hot |
|---|---|---|---|
| `chain_tau_ns` | pole with one hold, at a held level of 0.6 V | 7.9 ns | 8.6 ns |
| `chain_slope_ns` | its change per volt of held level | +6.6 ns | -0.4 ns |
| `chain_tau_pair_ns` | pole with both holds on `det`, from empty | 11.1 ns | 15.8 ns |
| `f_input`, `f_input_mim` | input resonance, and its change per unit of cap_cmim scale | 2.385 GHz, -0.50 GHz | 2.330 GHz, -0.41 GHz |
| `detector_input`, `detector_level` | settled held level against the tone's peak at the detector's input, 16 stairs and the search's own levels | | |

The `model` bench (`benches/model.tcl`) fits every parameter at the corner and
seed that signoff gives it. It runs the core with its inductors, detector and
mixer pair over every code (`benches/model_core.sp`, twice, the second time
with the MIM area capacitance 10 % up to split the cap_cmim part from the
rest), the offset bench for the two thresholds, the hold share and the
comparator's input capacitance, the chain deck for the held levels and the
hold chain, and `whole_ac.sp` for the whole circuit's code sweep and noise
figure. It then prints the largest gain error of the 16 codes against that
sweep, the largest distance between the model's held levels and the chain
deck's (`hold_err_mv`), the A-B ripple that the holds keep at their hold
instants (`ripple_ab_mv`), and the worst loss, time and gain peak of 141
calibrations, each with the run behind it. The inductance and cap_cmim run
at 0.90 to 1.10 of nominal in steps of 0.05 (the corner's own lspread and its
measured MIM area capacitance give the scales), each point at the sample's
own offset and at plus and minus 3 sigma (3.5 mV, the offset row's bound)
with a hold error of either sign of the chain deck's A-B ripple, and the
resonance is placed at code 0, code 15 and half a code outside each at plus
and minus 3 sigma with either sign of the ripple.

The chain deck (`benches/chain.sp`) holds the detector and the sampler from
the netlist that signoff gives, with the comparator's input capacitance on
the sampler's outputs. A 2.44 GHz tone reaches the detector through the
tank's impedance at the best code (about 100 ohm), scaled so that its level
is the one at the detector's input. The tone first climbs 16 stairs of 8 ns
with both holds off, which give the detector's own transfer. It then takes
the level of each code along the path that a search without offset takes at
that corner (for example 7 and 8, 3 and 4, 5 and 6, 6 and 7 at tt), with the
track lines at the logic's timing: both holds follow the first code through
the 8-cycle wait, and A and B then track 3 cycles each. The bench fits the
settled level of every track window and the two poles to the holds'
averages over whole carrier periods. The model's transfer is the staircase
moved onto those settled held levels, which sit 3 to 11 mV above `det`'s own
average at the same tone (design notes, section Model and logic). The
model's detector and holds are then run through the same steps
(`model/naptune_chain.sv`) and compared with the deck at the eight hold
instants, half a carrier period before each track ends. Row model_hold holds
that distance within 1 mV at every corner. The A-B ripple is what each hold
keeps, half a nanosecond after its instant, beyond its average over the last
carrier period, A's less B's, largest over the four steps.

`make model-parameters` writes the fitted parameters of the four corners to
`model/parameters/` (generated, with the script that makes them), which the
logic bench and `make calibration-record` read. The script also takes corner
names (`tclsh scripts/model_parameters.tcl tt ss_hot`) and then runs only
those, at once. The calibration record runs the model over offsets from -6 to
6 mV over the spread about nominal, then beyond it (inductance at 0.85 and
1.15 of nominal, and every quarter code of peak position), and writes
`doc/calibration_record.md` with the runs inside and beyond the spread apart
and every miss named.

## Logic

At enable `peak_search` puts out the first code (7) and both holds follow it
through the 8-cycle settling wait, so that the first comparison starts from
settled holds rather than from empty ones. `peak_search` gates its own clock
through the kit's sg13g2_lgcp_1 once `done`
is set, because the 48th and 49th harmonics of 50 MHz fall at 2.40 and
2.45 GHz, and reset starts it again. In `whole` the gated clock is brought
out of the co-simulation and its edges after `done` are counted.

The `logic` bench (`benches/logic.tcl`) is a self-checking Icarus testbench
around the model (`benches/logic_tb.sv`): the peak at every code with the
typical parameters, the end codes and half a code outside them at plus and
minus 5 mV (beyond the offset row's 3.5 mV) with the ss_hot parameters, ties between codes, a reset in the
middle of a search, enable held low, a second enable after `done`, and the
clock gate's stop and restart, with protocol checks in every case. The reset
test (`benches/reset_tb.sv`) drives the inputs unknown and then known through
reset and counts unknown outputs.

`flow/flow.tcl` runs the stock OpenROAD flow scripts from `$FLOW_HOME` on
`peak_search` for the ihp-sg13g2 platform, with both the slow and fast Liberty
corners in the repair, and then times the routed design in one OpenROAD
session per corner with 5 % derates, recovery, removal and the clock gate's
own check. `make lvs` of the flow fails as installed and is not used.

## Ports of `naptune`

| Port | Direction | Description |
|---|---|---|
| `rf_g` | input | gate pad, fed from the RF pin through the off-chip gate inductor |
| `out` | output | tank node, at vdd in DC, drives the mixer input pair |
| `cal_in` | input | calibration tone, coupled to the M1 gate through Cc |
| `ibias` | input | 100 uA reference current |
| `code3` to `code0` | input | bank code, 1 switches a unit in |
| `track_a`, `track_b` | input | sampler switches, high tracks the detector |
| `swap` | input | comparator input order, 0 puts hold A on the positive input |
| `strobe` | input | StrongARM clock, high evaluates |
| `decide` | output | 1 when the positive input was higher |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

`peak_search` has the inputs `clk` (50 MHz), `rst_n`, `enable` and `decide`,
and the outputs `code[3:0]`, `track_a`, `track_b`, `swap`, `strobe` and
`done`. `done` and the code hold until the next reset. In the benches its
outputs reach `naptune` through the kit's sg13g2_buf_1 and _2 cells at
transistor level.

## Benches

| Bench | What it runs |
|---|---|
| `whole` (`benches/whole.tcl`) | The calibration transient from power-up with the logic (`benches/whole_tran.sp`, on the extracted core with its parallel fingers joined), with a 2.44 GHz tone into `cal_in` until `done` and a 5 mV RF tone at the pin after it, at a step of up to an eightieth of the carrier period. Then `benches/whole_ac.sp` at the chosen code: gain and noise on a copy loaded only by the mixer pair with a 290 K source resistor, S-parameters on a second copy with a DC-blocked output port, a frequency sweep for the gain peak, a sweep of all 16 codes (each code's gain at 2.44 GHz, its gain peak on a 0.25 MHz grid and its calibration tone at `out` for 1 V behind the calibration input's 50 ohm), the tank resonance of codes 0 and 15, and K and abs(Delta) at codes 0, the chosen code and 15. The transient also gives the detector's drop at the peak code, the calibration tone at the tank and back at the pin, and the A-B ripple at the hold instants; a short run of the detector deck at the best code's tone and 0.25 dB either side gives the detector's slope, and with them the dead zone (the offset row's 3.5 mV, twice the settle row's 1 mV and the ripple, over the slope) and the gain peak of every code within it of the best, ranked once by gain and once by the tone at `out`. The code reaches the bank through the logic's buffers in both decks. |
| `iip3` (`benches/iip3.sp`) | A 16-code sweep for its own code of most gain at 2.44 GHz, then two tones at 2.40 and 2.41 GHz at -40, -35 and -30 dBm each; it prints each intercept and the slope of the third-order products, and reports the lowest intercept |
| `match` (`benches/match.tcl`) | The input match, gain peak, gain and noise figure under four descriptions of the core's devices: (a) the extracted fingers in the kit's default MOS model, (b) the schematic's devices with the extracted wiring, (c) and (d) the same two in the kit's RF model (`rfmode=1`). Each takes its own code of most gain at 2.44 GHz; (a) and (c) also run with the on-chip inductors at 0.9 and 1.1 times |
| `settle` (`benches/settle.tcl`, `benches/settle.sp`) | The IP with its inductors, tone and the logic's buffers driven at the logic's timing, on the extracted core with its parallel fingers joined: the held level after each kind of code change of the search (the first code, 7 to 8, 8 to 3, 3 to 4) against the same hold after a long track at the same tone phase, signed |
| `detector` (`benches/detector.sp`) | Detector level against input amplitude, settling and ripple, with a 1.0 pF hold |
| `offsets` (`benches/offsets.sp`) | Offset of sampler and comparator in both orders, swap charge sharing and comparator input capacitance |
| `bank` (`benches/bank.sp`) | The bank's drains after each of seven code changes, through the logic's buffers, with the core biased |
| `core` (`benches/core.sp`) | The core with Lg, Ls, Ld and the mixer pair: gain at 2.44 GHz and tank resonance of every code; with mismatch at typical in `signoff/naptune.toml`, and at every corner in `signoff/lna_core.toml` |
| `spread` (`benches/spread.tcl`, `benches/spread.sp`, run by `make peak-spread`) | The whole circuit's AC response at every code over the on-chip inductors (Ls and Ld together) and every cap_cmim at 0.90 to 1.10 of nominal, at one corner: each code's gain from the pin, its calibration tone at `out` and its gain peak, then the codes within the dead zone of the most tone, with the detector's slope from the detector deck at each point's tone and the A-B ripple from the model's parameters |
| `model` (`benches/model.tcl`) | The model's fit from the core, offset and chain decks at the corner and seed, its gain error against the whole circuit's code sweep, its held levels against the chain deck's, the A-B ripple at the hold instants, and 141 calibrations of the model by the logic over the spread about nominal |
| chain (`benches/chain.sp`, run by `model`) | The detector and sampler with a 2.44 GHz tone through the tank's impedance: a staircase of 16 levels with the holds off, then one search's code levels at the logic's track timing, both holds following the first code through the settling wait |
| `logic` (`benches/logic.tcl`) | The logic's self-checking bench around the model and its reset test, in Icarus |
| `flow` (`flow/flow.tcl`) | `peak_search` through the stock OpenROAD flow, with its setup and hold slack at the slow and fast corners and the router's violations |

The project's own tests (`tests/run.tcl`) check the measurement decks on stand-in
networks with figures worked out by hand (`tests/cases/`), the Tcl glue on
garbled and missing results, the netlister, the LU.b and wide-metal checks on
small layouts typed out by `scripts/rule_cases.py`, the model bench's fits on
data made from known parameters, the model's gain on a tank with a known
answer, the logic bench's judging of broken runs, the logic in Icarus for
every peak position, and the search loop through d_cosim.
