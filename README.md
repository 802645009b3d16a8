# Naptune

Naptune is a 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on
IHP SG13G2. It is an inductively degenerated cascode of sg13_lv nMOS devices
with an LC load tank, and the tank tunes itself at power-up. A 4-bit cap_cmim
bank sets the tank capacitance, and a peak-search state machine picks the bank
code that gives the most gain at 2.44 GHz, so the spread of the inductors
(±10 %) and of cap_cmim cannot move the gain peak off 2.40 to 2.48 GHz. The
supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
 RF pin --Lg 8.7 nH (off-chip, Q 30)-- rf_g --||Cdc 3 pF--+------------- gate of M1
 (50 ohm)                                                  |  cal_in --||-- Cc 65 fF
         ibias 100 uA --> [bias: 1:50 mirror] --R_B 24.5k--+
                                                           M1 220/0.13 um, source -- Ls 0.36 nH (Q 10)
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

Every figure below is from the schematic (transistors with estimated wire loads
and junction areas, no layout yet), made by `signoff run
signoff/naptune.toml` on 2026-12-23 at the four corners of the locked limits:
tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, inductors x1.1), ff_cold (1.32 V,
-40 C, x0.9) and ss_cold (1.08 V, -40 C, x0.9). The bench is named for each
row. No figure comes from an extracted layout or from the model yet.

| Row | Bench | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| Code chosen by calibration | whole | | 6 | 1 | 12 | 11 |
| Transient gain after calibration (main, main_tt) | whole | 15 dB min | 23.6 | 23.7 | 23.6 | 23.2 |
| Voltage gain at 2.44 GHz (gain) | whole | 15 dB min | 24.5 | 24.7 | 24.4 | 23.8 |
| Gain peak frequency (peak_band, own row) | whole | 2.40 to 2.48 GHz | 2.430 | 2.448 | 2.426 | 2.462 |
| S11, worst in band (s11) | whole | -8 dB max | -13.9 | -13.5 | -14.6 | -12.7 |
| Noise figure at 2.44 GHz (nf) | whole | 3.5 dB max | 1.07 | 1.29 | 0.83 | 0.87 |
| Rollett K, least 0.5 to 8 GHz (k) | whole | 1 min | 10.6 | 10.3 | 12.0 | 15.2 |
| abs(Delta), greatest 0.5 to 8 GHz (delta) | whole | 1 max | 0.978 | 0.982 | 0.979 | 0.975 |
| Calibration time (cal_time) | whole | 1.2 us max | 0.965 | 0.965 | 0.965 | 0.965 |
| Loss of the chosen code (cal_loss) | whole | 0.5 dB max | 0.10 | 0.00 | 0.10 | 0.00 |
| Power while amplifying (power) | whole | 8.4 mW max, tt | 5.89 | 4.80 | 7.00 | 4.70 |
| Core current before enable | whole | | 4.77 mA | 4.35 mA | 5.12 mA | 4.17 mA |
| Tone at the tank during calibration | whole | | 125 mV | 141 mV | 112 mV | 105 mV |
| Noise figure, stretch (nf_stretch) | whole | 2.5 dB max, tt | 1.07 | | | |
| Input IP3, stretch (iip3) | iip3 | -10 dBm min, tt | -2.4 | | | |
| Detector swing at 150 mV input (own row) | detector | 250 mV min | 294 | 265 | 323 | 293 |
| Detector settling to 2 % (own row) | detector | 60 ns max | 37.7 | 45.9 | 30.7 | 32.8 |
| Sampler and comparator offset, 3 sigma of 8 samples (own row) | offsets | 6.5 mV max, tt | 2.5 | | | |

Power is held to its limit at typical only, as the specification states, and
its figures at the other corners are printed for information. The swapped strobe keeps 91 % of the held difference (`offsets`, typical,
8 samples), and the comparator's input capacitance is 29 fF. The model rows,
the logic's sign-off bench and reset test, the flow, the drawn core and its
area are not built yet and stand in `signoff/pending`.

Run times on this machine, one ngspice thread each: `whole` took 465 s (tt),
465 s (ss_hot), 480 s (ff_cold) and 474 s (ss_cold), with the four corners in
parallel, and the whole sign-off run took 13 min 52 s, of which 350 s were the
planted fault. `bash .ci/run` on a fresh clone with an empty HOME took
15 min 13 s, tests and sign-off together.

The planted circuit fault (`tests/faults/gate_on_pad.patch`) wires the M1 gate
to the pad side of Cdc, so the RF port holds it at 0 V. Row main_tt catches it:
the transient gain falls to -31 dB.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), xschem,
Icarus Verilog, Magic, KLayout with its Python module, Tcl and the `signoff`
command. `signoff` is the project's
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

A plain bench deck also runs by hand at typical, for example
`tclsh benches/run_deck.tcl benches/bank.sp`.

## Blocks

| Block | Source | Contents |
|---|---|---|
| `lna` | `xschem/lna.sch` | Cdc 3.0 pF, M1 220/0.13 um in 50 fingers of 4.4 um, cascode M2 176/0.13 um with its gate at vdd |
| `bias` | `xschem/bias.sch` | one 4.4 um finger of M1 as the mirror diode (1:50), 2 pF decoupling, R_B 24.5 kohm (rhigh) to the gate |
| `bank` | `xschem/bank.sch` | 15 units of 152 fF in bits of 1, 2, 4 and 8, switches of 40 um per unit, pMOS pull-ups on the off drains driven by the code bit (about 2 kohm for bit 3), 2.0 pF fixed, 210 ohm rppd damping |
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.tcl` | `lna`, `bias` and `bank`, the drawn block |
| `detector` | `xschem/detector.sch` | 16/0.13 um square-law nMOS biased near threshold, 151 fF input coupling, 15.5 kohm rppd load to vdd |
| `sampler` | `xschem/sampler.sch` | two 1.0 pF holds through transmission gates with half-size dummies, swap network with break-before-make |
| `comparator` | `xschem/comparator.sch` | StrongARM with a 32/1 um input pair and a NAND SR latch |
| `naptune` | `spice/naptune.spice` | the core, Ls and Ld, detector, sampler, comparator, Cc (6.5 um cap_cmim) and 10 pF supply decoupling |
| inductors | `spice/inductors.spice` | `ind_q10` and `ind_q30`, each an inductor with the series loss of its Q at 2.44 GHz and a small shunt capacitance |
| `peak_search` | `rtl/peak_search.sv` | the calibration state machine, run in ngspice through d_cosim with Icarus |

`lna`, `bias` and `detector` are hand-written xschem schematics. `bank` is
hand-written apart from its 15 unit-capacitor lines and its four pull-up
lines, which throwaway scripts typed out once and which have been edited by
hand since. The `sampler` and `comparator` schematics are typed out by the
scripts in `scripts/schematics/` from their device tables. `spice/` is
hand-written. `make` netlists every schematic as a subcircuit. The layout
script is hand-written.

## Layout

`lna_core` is drawn by one Magic Tcl script that places the kit's devices
through Magic's IHP generators and wires them by painting. It measures
180.6 x 73.6 um (13,252 um2). The capacitors sit in one band (Cdec, Cdc, the
bank and Cf, left to right) and the transistors in a band below. M1 is split
into two 25-finger halves with the bias finger MB between them and dummy
fingers at both ends of the row, so MB sits on M1's centroid. The bank's 15
units and one dummy form a 4x4 common-centroid array (rows 2332, 3D13, 3103
and 2332 from the bottom, D the dummy), and each bit's switch and pull-up sit
below it. `out` runs on TopMetal1 from the cascode over the bank to Cf. The
inductors and pads are not drawn, and the extracted core (capacitance only)
is simulated with Lg, Ls and Ld put back as lumped models.

![lna_core layout](doc/lna_core_layout.png)

`signoff run signoff/lna_core.toml` runs the kit's KLayout DRC deck, LVS with
Magic and Netgen, the extraction, and the core's own row (best-code gain with
its inductors and the mixer pair, at the four corners). `make rules` measures
LU.b and the wide-metal spacing with the project's own script, which has its
own tests on small layouts that break each rule by a known margin. The
extraction adds 134 fF on `out` and 43, 73, 110 and 197 fF on the drains of
bits 0 to 3.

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
| `whole` (`benches/whole.tcl`) | The calibration transient from power-up with the logic (`benches/whole_tran.sp`), with a 2.44 GHz tone into `cal_in` until `done` and a 5 mV RF tone at the pin after it. Then `benches/whole_ac.sp` at the chosen code: gain and noise on a copy loaded only by the mixer pair with a 290 K source resistor, S-parameters on a second copy with a DC-blocked output port, a frequency sweep for the gain peak, and a sweep of all 16 codes. |
| `iip3` (`benches/iip3.sp`) | Two tones at 2.40 and 2.41 GHz, -30 dBm each, at the code chosen at typical |
| `detector` (`benches/detector.sp`) | Detector level against input amplitude, settling and ripple, with a 1.0 pF hold |
| `offsets` (`benches/offsets.sp`) | Offset of sampler and comparator in both orders, swap charge sharing and comparator input capacitance |
| `bank` (`benches/bank.sp`) | The bank's drains after each of seven code changes, through the logic's buffers, with the core biased |
| `core` (`benches/core.sp`) | The core with Lg, Ls, Ld and the mixer pair: gain at 2.44 GHz and tank resonance of every code; with mismatch at typical in `signoff/naptune.toml`, and at every corner in `signoff/lna_core.toml` |

The project's own tests (`tests/run.tcl`) check the measurement decks on stand-in
networks with figures worked out by hand (`tests/cases/`), the Tcl glue on
garbled and missing results, the netlister, the LU.b and wide-metal checks on
small layouts typed out by `scripts/rule_cases.py`, the logic in Icarus for
every peak position, and the search loop through d_cosim.
