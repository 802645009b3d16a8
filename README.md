# Naptune

Naptune is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on
IHP SG13G2. It is an inductively degenerated cascode of sg13_lv nMOS devices
with an LC load tank, and the tank tunes itself at power-up. A 4-bit cap_cmim
bank sets the tank capacitance, and a peak-search state machine picks the bank
code that gives the most gain at 2.44 GHz, so the spread of the inductors
(±10 %) and of cap_cmim cannot move the gain peak off 2.40 to 2.48 GHz. The
supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
 RF pin --Lg 5.6 nH (off-chip, Q 30)-- rf_g --||Cdc 3 pF--+------------- gate of M1
 (50 ohm)                                 |                |  cal_in --||-- Cc 65 fF
                  pad 31 fF, ESD diodes --+                +--||Cex 0.3 pF-- source of M1
         ibias 100 uA --> [bias: 1:50 mirror] --R_B 24.5k--+
                                                           M1 2 x 110/0.13 um, source -- Ls 0.8 nH (Q 10)
 vdd --Ld 1.2 nH (Q 10)--+-- M2 176/0.13 um drain = out --> mixer input pair
                         |-- [bank: 15 x 152 fF + 2.0 pF fixed] <-- code[3:0]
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

## Results

The datasheet is [doc/datasheet.md](doc/datasheet.md).

The figures below come from the `signoff run` of `bash .ci/run` on a fresh
clone of commit f16306f with an empty HOME (2026-12-24), at the four corners of
the locked limits: tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, inductors x1.1),
ff_cold (1.32 V, -40 C, x0.9) and ss_cold (1.08 V, -40 C, x0.9). Every `whole`
figure comes from the extracted core (`lna_core` drawn in Magic, capacitance
only, Lg, Ls and Ld put back as lumped models), with the detector, sampler,
comparator and the logic's buffers as schematics. The `detector` and `offsets`
figures are schematic, and the `bank` and `core` figures extracted. The
`model` figures come from the model, fitted at each corner to block runs on
the extracted core, and `logic` and `flow` from the RTL. Both configurations
end SIGNOFF PASS, and `signoff/pending` is empty.

| Row | Bench | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| Code chosen by calibration | whole | | 6 | 1 | 13 | 12 |
| Transient gain after calibration (main, main_tt) | whole | 15 dB min | 23.49 | 23.29 | 23.87 | 23.49 |
| Voltage gain at 2.44 GHz (gain) | whole | 15 dB min | 24.16 | 23.89 | 24.63 | 24.12 |
| Gain peak frequency (peak_band, own row) | whole | 2.40 to 2.48 GHz | 2.418 | 2.426 | 2.414 | 2.444 |
| S11, worst in band (s11) | whole | -8 dB max | -11.28 | -11.27 | -11.23 | -10.29 |
| Noise figure at 2.44 GHz (nf) | whole | 3.5 dB max | 1.13 | 1.41 | 0.84 | 0.90 |
| Rollett K, least 0.5 to 8 GHz (k) | whole | 1 min | 7.74 | 7.54 | 8.30 | 9.94 |
| abs(Delta), greatest 0.5 to 8 GHz (delta) | whole | 1 max | 0.975 | 0.978 | 0.978 | 0.974 |
| Calibration time (cal_time) | whole | 1.2 us max | 0.965 | 0.965 | 0.965 | 0.965 |
| Loss of the chosen code (cal_loss) | whole | 0.5 dB max | 0.01 | 0.00 | 0.10 | 0.00 |
| Power while amplifying (power) | whole | 8.4 mW max, tt | 5.82 | 4.77 | 6.90 | 4.61 |
| Detector drop at the peak code, Vpk (cal_swing, own row) | whole | 250 mV min | 357 | 371 | 343 | 288 |
| Tank resonance at code 0 (code0_resonance, own row) | whole | 2.48 GHz min | 2.816 | 2.572 | 3.104 | 3.112 |
| Tank resonance at code 15 (code15_resonance, own row) | whole | 2.40 GHz max | 2.156 | 1.972 | 2.380 | 2.388 |
| Core current before enable | whole | | 4.83 mA | 4.40 mA | 5.18 mA | 4.23 mA |
| Tone at the tank during calibration | whole | | 155 mV | 167 mV | 147 mV | 133 mV |
| Tone back at the RF pin during calibration | whole | | 15.5 mV | 17.6 mV | 13.9 mV | 14.4 mV |
| Noise figure, stretch (nf_stretch) | whole | 2.5 dB max, tt | 1.13 | | | |
| Input IP3, stretch (iip3) | iip3 | -10 dBm min, tt | -1.27 | | | |
| Offset, mean and 3 sigma of 16 samples (offset, own row) | offsets | within 5 mV | -4.00, 3.75 | -3.87, 3.60 | -4.16, 3.90 | -3.63, 3.29 |
| Share kept by the swapped strobe, sample 1 | offsets | | 86.0 % | 86.9 % | 84.8 % | 84.2 % |
| Bank drains 20 ns after a code change (bank_settle, own row) | bank | 10 mV max | 0.045 | 4.56 | 0.000 | 0.56 |
| Best-code gain of the core with mismatch, 8 samples (core_gain, own row) | core | 15 dB min | 22.8 to 23.2 | | | |
| Detector swing at 150 mV input (detector_swing, own row) | detector | 250 mV min | 336 | 304 | 372 | 346 |
| Detector settling to 2 % (detector_settle, own row) | detector | 60 ns max | 43.9 | 53.3 | 36.1 | 38.9 |
| Gated clock edges after done (clock_gate, own row) | whole | 0 max | 0 | 0 | 0 | 0 |
| Model gain against the whole circuit, worst code (model_agree) | model | 1 dB max | 0.12 | 0.15 | 0.14 | 0.14 |
| Model calibration loss, 8 samples (model_cal_loss) | model | 0.5 dB max | 0.019 to 0.024 | | | |
| Model calibration time, 8 samples (model_cal_time) | model | 1.2 us max | 0.97 | | | |
| Model calibration loss with the end-code cases (model_cal_loss_corners, own row) | model | 0.5 dB max | 0.022 | 0.093 | 0.056 | 0.030 |
| Model calibration time with the end-code cases (model_cal_time_corners, own row) | model | 1.2 us max | 0.97 | 0.97 | 0.97 | 0.97 |
| Gain peak after the model's calibrations (model_peak_low, model_peak_high, own rows) | model | 2.40 to 2.48 GHz | 2.412 to 2.449 | 2.404 to 2.457 | 2.420 to 2.449 | 2.430 to 2.461 |
| Failed checks of the logic bench (logic_bench) | logic | 0 max | 0 | | | |
| Unknown outputs after reset (logic_reset) | logic | 0 max | 0 | | | |
| Setup slack, slow and fast, 5 % derate (flow_setup) | flow | 0 ns min | 7.361 | | | |
| Hold slack, slow and fast, 5 % derate (flow_hold) | flow | 0 ns min | 0.118 | | | |
| Violations after detailed routing (flow_routed) | flow | 0 max | 0 | | | |

Row detector_swing_hot holds the detector's swing at 85 C and 1.08 V on the
ff_cold and ss_cold devices and passives, two crossings where the first
detector missed: 257 and 269 mV. Row core_monotonic holds every code below the
one before it in tank resonance in all 8 samples. Power is held to its limit at
typical only, as the specification states, and its figures at the other
corners are printed for information. The comparator's input capacitance is
56 fF. The core's own configuration, `signoff/lna_core.toml`, ends SIGNOFF PASS:
zero DRC errors, LVS match, and a best-code gain of 22.7 to 23.7 dB at the four
corners. `make rules` measures no LU.b or wide-metal spacing violation, with
the farthest N+ 7.1 um from a substrate tie.

The stretch rows are stated on the schematic. On the schematic at typical,
`make nf-schematic` gives a noise figure of 1.15 dB (run on the sources of
f16306f) and `make iip3` an input IP3 of -1.27 dBm (run at commit 8be92ac,
whose circuit and two-tone deck are unchanged since). Note that the schematic
without wire loads is no longer the tuned circuit. Lg is set for the extracted
gate, and in that schematic run the gain peak sits at 2.52 GHz and S11 at
-7.6 dB.

The corner crossings are recorded in `doc/crossings.md`. They were run at
commit a80f1cf, before the clock gate and the mended AC deck, and were not run
again, so their AC gains carry the old deck's 0.25 dB error. The model's
calibration record is `doc/calibration_record.md`.

Run times on this machine, one ngspice thread each: `whole` took 16.0 min
(tt), 13.0 min (ss_hot), 13.2 min (ff_cold) and 13.6 min (ss_cold) with the
four corners in parallel, above the architecture's 10 minutes a corner because
the extracted core carries each finger as a device of its own (see the design
notes). One `model` run takes about 2 min, and the flow about 2 min on two
threads. `bash .ci/run` on the fresh clone of f16306f took 23 min 10 s, tests
and both sign-off runs together. The last run, on a fresh clone of d701faa
(whose changes since f16306f are docs and one shared build procedure for the
model image), gave the same figures, ended SIGNOFF PASS on both
configurations and took 24 min 25 s.

The planted circuit fault (`tests/faults/detector_coupling_unit.patch`) types
the detector's coupling capacitor 1 um long instead of 10 um, and row
detector_swing catches it. The planted layout fault
(`tests/faults/bank_pattern_typo.patch`) puts the bit 0 unit of the bank
pattern on bit 1, and LVS of `signoff/lna_core.toml` catches it. The fault
that moves a model figure (`tests/faults/load_inductor_spread.patch`) drops
the spread factor from the load inductor in the naptune top, so the whole
circuit keeps 1.2 nH while the core bench follows the corner, and row
model_agree catches it at the corners whose inductors are spread. The logic
fault (`tests/faults/search_lower_bound.patch`) moves the search's lower bound
to the middle code instead of the one above it, so the search repeats a pair
without end, and row logic_bench catches it.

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
| `make calibration-record` | the model's calibrations over offsets, tank spread and peak position, recorded in `doc/calibration_record.md` (about 24 min) |
| `make datasheet` | `whole` and `model` at typical, and the datasheet's plots in `doc/plots/` (about 18 min) |

A plain bench deck also runs by hand at typical, for example
`tclsh benches/run_deck.tcl benches/bank.sp`.

## Blocks

| Block | Source | Contents |
|---|---|---|
| `lna` | `xschem/lna.sch` | Cdc 3.0 pF, M1 220/0.13 um as two halves of 25 fingers of 4.4 um (as drawn), Cex 14 um cap_cmim from gate to source, cascode M2 176/0.13 um with its gate at vdd |
| `bias` | `xschem/bias.sch` | one 4.4 um finger of M1 as the mirror diode (1:50), 2 pF decoupling, R_B 24.5 kohm (rhigh) to the gate |
| `bank` | `xschem/bank.sch` | 15 units of 152 fF in bits of 1, 2, 4 and 8, switches of 40 um per unit, pMOS pull-ups on the off drains driven by the code bit (about 2 kohm for bit 3), 36.4 um fixed capacitor (2.0 pF), 340 ohm rppd damping |
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.tcl` | `lna`, `bias` and `bank`, the drawn block |
| `detector` | `xschem/detector.sch` | 16/0.13 um square-law nMOS biased near threshold, 151 fF input coupling, 15.5 kohm rppd load to vdd |
| `sampler` | `xschem/sampler.sch` | two 1.0 pF holds through transmission gates with half-size dummies, swap network with break-before-make |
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
is 13,244 um2 (signoff's area figure). The capacitors sit in one band (Cdec,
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
capacitor on the net summed) adds 134 fF on `out`, 66 fF on `gate`, 90 fF on
`src` and 43, 73, 110 and 197 fF on the drains of bits 0 to 3.

## Model

`model/naptune_model.sv` is a timed real-number model of the analog path that
the logic calibrates, and it runs in Icarus with the same `peak_search` RTL at
50 MHz. The gain from the RF pin to `out` at code k and frequency f is

```
gain = gm(f) |Z| / |1 - F Z|
gm(f) = gm_peak / sqrt(1 + Q_in^2 (f/f_in - f_in/f)^2)
1/Z = 1/(r + j w L) + j w (C_par + k C_par,unit + s_mim (C_mim + k C_mim,unit)) + G + k G_unit
```

where L and r are the load inductor and its series loss, s_mim scales the
cap_cmim part for the tank spread, and F is the feedback from `out` to the
input through the cascode, which makes the transconductance higher where the
tank is inductive. During calibration the tone's drain current sets the level
at `out`, the detector follows its measured transfer with a first-order time
constant, the holds keep what they tracked plus the residue that the `settle`
bench measured for the code change before that track (the first pair, a jump
to the next step's lower code, and a one-code step), and the comparator
judges the held difference against the sample's offset in both input orders.

The `model` bench (`benches/model.tcl`) fits every parameter at the corner and
seed that signoff gives it. It runs the core with its inductors, detector and
mixer pair over every code (`benches/model_core.sp`, twice, the second time
with the MIM area capacitance 10 % up to split the cap_cmim part from the
rest), the detector bench for the transfer and settling, the offset bench for
the two thresholds and the hold share, `settle.sp` for the signed residues,
and `whole_ac.sp` for the whole
circuit's code sweep and noise figure. It then prints the largest gain error
of the 16 codes against that sweep, and the worst loss, time and gain peak of
17 calibrations: the inductance at 0.9, 1.0 and 1.1 times with cap_cmim at
0.9, 1.0 and 1.1 at the sample's own offset, and the resonance placed at
code 0, code 15 and half a code outside each at plus and minus 5 mV.

`make model-parameters` writes the fitted parameters of the four corners to
`model/parameters/` (generated, with the script that makes them), which the
logic bench and `make calibration-record` read. The calibration record runs
the model over offsets from -6 to 6 mV, inductance from 0.85 to 1.15 and every
quarter code of peak position, and writes `doc/calibration_record.md`.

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
minus 5 mV with the ss_hot parameters, ties between codes, a reset in the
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
| `whole` (`benches/whole.tcl`) | The calibration transient from power-up with the logic (`benches/whole_tran.sp`), with a 2.44 GHz tone into `cal_in` until `done` and a 5 mV RF tone at the pin after it. Then `benches/whole_ac.sp` at the chosen code: gain and noise on a copy loaded only by the mixer pair with a 290 K source resistor, S-parameters on a second copy with a DC-blocked output port, a frequency sweep for the gain peak, a sweep of all 16 codes, the tank resonance of codes 0 and 15, and K and abs(Delta) at codes 0, the chosen code and 15. The transient also gives the detector's drop at the peak code and the calibration tone at the tank and back at the pin. The code reaches the bank through the logic's buffers in both decks. |
| `iip3` (`benches/iip3.sp`) | A 16-code sweep for its own code of most gain at 2.44 GHz, then two tones at 2.40 and 2.41 GHz at -40, -35 and -30 dBm each; it prints each intercept and the slope of the third-order products, and reports the lowest intercept |
| `match` (`benches/match.tcl`) | The input match, gain peak, gain and noise figure under four descriptions of the core's devices: (a) the extracted fingers in the kit's default MOS model, (b) the schematic's devices with the extracted wiring, (c) and (d) the same two in the kit's RF model (`rfmode=1`). Each takes its own code of most gain at 2.44 GHz; (a) and (c) also run with the on-chip inductors at 0.9 and 1.1 times |
| `settle` (`benches/settle.sp`) | The IP with its inductors, tone and the logic's buffers driven at the logic's timing: the held level after each kind of code change of the search (the first code, 7 to 8, 8 to 3, 3 to 4) against the same hold after a long track at the same tone phase, signed |
| `detector` (`benches/detector.sp`) | Detector level against input amplitude, settling and ripple, with a 1.0 pF hold |
| `offsets` (`benches/offsets.sp`) | Offset of sampler and comparator in both orders, swap charge sharing and comparator input capacitance |
| `bank` (`benches/bank.sp`) | The bank's drains after each of seven code changes, through the logic's buffers, with the core biased |
| `core` (`benches/core.sp`) | The core with Lg, Ls, Ld and the mixer pair: gain at 2.44 GHz and tank resonance of every code; with mismatch at typical in `signoff/naptune.toml`, and at every corner in `signoff/lna_core.toml` |
| `model` (`benches/model.tcl`) | The model's fit from the core, detector and offset benches at the corner and seed, its gain error against the whole circuit's code sweep, and 17 calibrations of the model by the logic |
| `logic` (`benches/logic.tcl`) | The logic's self-checking bench around the model and its reset test, in Icarus |
| `flow` (`flow/flow.tcl`) | `peak_search` through the stock OpenROAD flow, with its setup and hold slack at the slow and fast corners and the router's violations |

The project's own tests (`tests/run.tcl`) check the measurement decks on stand-in
networks with figures worked out by hand (`tests/cases/`), the Tcl glue on
garbled and missing results, the netlister, the LU.b and wide-metal checks on
small layouts typed out by `scripts/rule_cases.py`, the model bench's fits on
data made from known parameters, the model's gain on a tank with a known
answer, the logic bench's judging of broken runs, the logic in Icarus for
every peak position, and the search loop through d_cosim.
