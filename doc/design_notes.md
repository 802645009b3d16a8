# Design notes

Each entry is a failure met while building Naptune, with its cause and the fix.
Up to the section "Bank drains and tuning range", every figure is from the
schematic and "sign-off run" means `signoff run signoff/naptune.toml` of
2026-12-23. From that section on, "sign-off run" means the sign-off of
`bash .ci/run` on a fresh clone of commit 8be92ac (2026-12-24), where `lna_core`
is the extracted layout, and each design run says whether it ran the
schematic or the extracted core. "Design run" means an AC or transient run of
part of the circuit made while sizing it, which is not kept in the project.

## Input match and tank

**Input resistance 35 ohm instead of 50.** The first cut used Ls = 0.25 nH from
omega_T Ls with the device's fT of 31.6 GHz at 5.5 mA. Cgd and the cascode node
lower the real part, so S11 was only -10 dB at the band edge (design run of
the core with Lg, Ls and Ld, typical). Ls went to 0.36 nH, which brought
Re(Zin) to 42 to 47 ohm across the band in the same run.

**Gain peak at 2.37 GHz.** With Lg = 11 nH the input network tilts the gain
down across the band, and the tank is damped to a Q of about 5 (design run of
the tank alone: 85 to 115 ohm at resonance against omega Ld of 17 to 22 ohm),
a little lower once the LNA and the mixer load it. The
code that maximises the gain at 2.44 GHz then left the gain peak at 2.37 GHz,
outside 2.40 to 2.48 GHz (design run of `whole_ac.sp` with stand-ins for the
calibration blocks, typical). Lg = 10 nH centres the input resonance, and the
peak now lands at 2.426 to 2.462 GHz at the four corners (sign-off run).

**Best code at the end of the bank at ss_hot.** With 131 fF units on a 2.35 pF
fixed capacitor, the code sweep at ss_hot peaked at code 0 with the gain still
rising (design run). The units went to 152 fF (10 x 10 um) and the fixed
capacitor to 2.2 pF. Calibration now picks codes 1 (ss_hot), 6 (tt), 12
(ff_cold) and 11 (ss_cold) in the sign-off run. Because the bank adds
capacitance linearly, the tank moves by about 2.3 % a code at code 0 and 1.2 %
at code 15 (design run of the tank with M2, typical), above the 1.8 % of the
architecture at the low codes. The loss of the chosen code stays at 0.10 dB or
less (sign-off run).

## Bench

**Noise figure read 0.3 dB high.** A resistor line with `temp=16.85` sits at
317 K in ngspice 45, not at 290 K, whatever the circuit temperature. We hold
the source resistor at 290 K with `temp=-10.15`, which was checked at -40, 27
and 85 C, and the passive network test checks the noise figure against its
hand value.

**The planted fault crashed the bench instead of failing a row.** With M1
off the gain has no peak, so the `when` measure of the peak frequency failed
and `whole` exited with an error. signoff counts a crash as no catch. The peak
is now the frequency of the largest gain on a 2 MHz grid, which reads as the
sweep's end on a curve with no peak, so a broken circuit still prints every
figure.

**Core current read 13 mA before enable.** The first measure took the
instantaneous current of Ld, which carries the calibration tone's RF current.
It is now averaged over 200 periods of the tone.

**Transient gain read from peak-to-peak values.** The first transient gain
took the peak-to-peak swing of `out` and of the pin, which also counts any
drift of their DC levels in the window. It is now the ratio of the 2.44 GHz
Fourier components over 98 whole periods, and a passive stand-in with a known
gain checks it. This did not explain the 2.6 dB gap to the AC gain, whose
cause is under Calibration path below.

**IP3 read high.** The two-tone source was set to half the EMF for the stated
available power, so each tone was 6 dB weaker than the deck assumed. The LNA
read -0.02 dBm, and -3.1 dBm once mended (`iip3`, typical, at code 5). The
cubic stand-in in the tests now pins the measurement to its hand value.

**`whole` took 13.4 minutes at typical.** With `reltol=1e-4` the step was held
near 10 ps by the truncation error. The default `reltol` with gear integration
halves that, and `whole` now takes 465 to 480 s a corner (sign-off run, four
corners in parallel). The maximum step
stays at a fortieth of the carrier period. `enable` moved from 0.5 us to
0.4 us, which is still five R_B Cdc time constants (74 ns) after the supply is up at 30 ns.

## Kit and tools

- The kit's rhigh makes thermal noise in `.noise`: in a design run, 24.5 kohm
  gave 3.99e-16 V^2/Hz against 4.06e-16 for an ideal resistor.
- ngspice lowercases the path in a d_cosim `sim_args` string, so the bench
  copies the Icarus image into its run folder and names it without a path.
- In a `.control` block `<` and `>` redirect output, so comparisons use `lt`
  and `gt`. A vector that does not exist reads as false in an `if`.
- ngspice's `fft` pads to a power of two, so the IP3 deck takes its tones
  from correlation integrals over one whole beat period instead.
- In a B source, `^` is not a power. The test stand-in multiplies instead.

## Calibration path

**Transient gain read the calibration tone.** `done` was a one-cycle pulse, so
the bench switched the calibration tone back on and the RF tone off one cycle
after the search ended. The transient gain was then the ratio of the leaked
calibration tone at `out` and at the pin (21.7 dB against 24.5 dB in AC, `whole`
at typical in an earlier sign-off run). The
machine now holds `done` until the next reset, and the Icarus test checks it.
The transient gain now reads 23.6 dB at typical against 24.5 dB in AC (sign-off
run). A design run of the LNA alone showed that gear integration at a fortieth of the carrier period
takes about 0.3 dB of that (24.2 dB against 24.5 dB with a 2 ps step). The
remaining 0.5 dB has not been traced yet.

**Detector 7 mV short of its level at the end of a track window.** With 2.2 pF
hold capacitors on the 12 kohm detector load, the time constant was about
30 ns, and after three cycles the held level of code m + 1 was still about
7 mV from its final value (design run of the whole transient, typical). That is as large as the
whole offset budget. The hold capacitors went to 1.0 pF (26 x 26 um), which
gives a time constant near 13 ns and a detector step settled to 2 % in 31 to
46 ns at the four corners (bench `detector`). The price is charge sharing at
the swap: the swapped strobe keeps 91 % of the A-B difference (bench
`offsets`, typical), against 95 % in the architecture. The architecture's 20
times the input capacitance could not give 95 % in any case, since the
comparator input (29 fF) and the swap switches share charge with the hold.

**Comparator offset and kickback.** These figures are from design runs of the
comparator and sampler. The first StrongARM had a 15 mV systematic
offset from the NAND inputs loading the latch nodes by state, which an
inverter pair on each latch node removed. Its random offset was 3.8 mV rms
until a weak tail (0.5/2 um) raised the input pair's gain and the latch nMOS
grew to 8/1 um. The swap switches first overlapped and shorted A to B (78 %
kept), then froze the evaluation kickback on the holds (86 %), so the swap now
breaks before it makes and is delayed 2 to 6 ns inside the sampler. At
ss_cold with `det` at 0.5 V the 1/2 um swap switches barely conducted, so they
went to 3/6 um.

**Detector settling at ss_cold.** These figures are from design runs of the
detector bench. After an amplitude step the detector gate
bias dipped by about 5 mV (Cgd kick and gate rectification) and recovered
through 47 kohm and a 1.8 uA diode, which took 54 ns. A 10 kohm gate feed and
6 uA in the diode brought it to 32 ns. A pMOS clamp across the load kept `det`
above 0.34 V at large input but drew up to 330 uA, so it was taken out. `det`
falls below 0.3 V above about 250 mV of input, where it stays monotonic but
flat, so the calibration tone is set to give about 125 mV at the tank at the
peak (`whole` at typical, sign-off run).
- xschem exits 0 when a symbol is missing and writes that device with no pins.
  `scripts/netlist.tcl` now fails on such a line, and a test with a missing
  symbol (`tests/cases/missing_symbol.sch`) checks it.
- Two `signoff sim` runs of the same bench at once share one run folder and
  empty each other's results, so corners are run one after another by hand.
- `signoff sim` runs a bench's mismatch samples on every core at once. `-j 1`
  keeps the offset bench to one ngspice when the machine is shared.
- The d_cosim test passed in the working tree but failed in a fresh clone,
  because a refactor dropped the copy of the Icarus image into the test's
  folder and an old copy was still lying in the working tree's. CI on a clean
  clone found it. The copy is back.

## Bank drains and tuning range

**Off drains recharged slower than a track window.** The first cut held each
off switch's drain at vdd through 50 kohm of rhigh. After a bit turned off its
drain took about 61 ns to recharge (bit 3), so a code's level was read while
the off branch's capacitance was still moving. The resistors were replaced by
pMOS pull-ups driven by the code bit, which draw no current while the bit is
on.

**Pull-ups of the wrong strength cost 3.5 dB of gain.** The first pull-ups
were 1, 2, 4 and 8 um wide at 0.13 um. Their on resistance, a few hundred ohm
for bit 3, came out close to the reactance of the off drain's own capacitance,
which is where a shunt resistor on that node loses the most RF power. The best
code's gain fell from 23.5 to 20.0 dB at typical (design run of `core`,
schematic). The
pull-ups now scale with the bit at about 2 kohm for bit 3 (2/0.13, 1/0.13,
0.5/0.13 and 0.5/0.26 um), well above that reactance and still fast enough:
the worst drain is 1.3 mV from its final level 20 ns after a code change at
ss_hot (design run of `bank`, schematic). The gain cost is about 1.8 dB at typical, and
the tank keeps its rppd damping, since 21 to 22 dB still clears the
architecture's 20 dB budget.

**Gain peak read as the tank's resonance.** The first `core` bench took the
end codes' resonance from the peak of the pin-to-out gain. The input network
(Lg with Cgs) peaks near 2.44 GHz and pulled the reading of code 15 up to
2.395 GHz at ff_cold (design run, schematic), where the tank itself sat lower, and the readings were
not monotonic in the code. The resonance is now the peak of the tank's
impedance, from a test current into `out` with the RF source off.

**Fixed capacitor recentred for wiring.** The fixed tank capacitor went from
37.9 to 37.0 um a side (about 100 fF less) before the core was drawn, so that
code 0 would stay above 2.48 GHz at ss_hot once the extracted wiring added its
capacitance on `out` and the bank nets. On the extracted core code 0 then
resonated at 2.50 GHz at ss_hot and code 15 at 2.34 GHz at ff_cold (design runs
of `core` on `signoff/lna_core.toml`, extracted), so the capacitor went on to 36.0 um,
which gives 2.56 and 2.38 GHz in the sign-off run.

## Bench

**A bench source on the core's own node.** The first `core` deck named its RF
source node `src`, which is also the lna_core port of M1's source, so the
source drove Ls directly and the gain read 12 dB. The source node is now
`rf_src`.

**Buffer pins swapped.** The kit's sg13g2_buf_2 has its output first (X A VDD
VSS). The first `bank` deck drove the code lines into the buffers' outputs, so
every drain sat still and the settling read 0 mV. The buffers are now wired
as the logic's interface wires them.

**Transient gain 0.6 dB under the AC gain, traced.** At typical, code 7, the
AC deck read 23.21 dB and the transient 22.62 dB, and starting the window 60,
100, 150 or 200 ns after `done` changed nothing (design runs of
`whole_tran.sp`, schematic). Three causes add up, each found by a design run of the
whole transient or of the LNA alone at a fixed code:

| Cause | Gain lost |
|---|---|
| gear integration at a fortieth of the carrier period (23.05 against 23.13 dB at 2 ps, 23.15 dB with trapezoidal) | 0.16 dB |
| the logic's buffers on the code lines, whose output resistance loads the RF that an off switch couples onto its gate | 0.15 dB |
| the 0.1 ohm source resistance of the transient's supply, which sits in the tank's return loop because the 10 pF decoupling is 6.5 ohm at 2.44 GHz | 0.30 dB |

The logic, the clock's breakpoints and the calibration tone before `done` made
no difference. The AC decks now drive the code through the same buffers, so
the buffers' share is in `gain_db` too. The supply's share is a bench choice
and stays in the transient only.

## Drawn core

**The extracted calibration transient takes twice as long.** Magic extracts
each finger as a device of its own, about 220 of them against 12 in the
schematic, and `whole` went from about 5 to about 14 minutes at typical. A
netlist with the fingers merged back into multi-finger devices was tried and
dropped: the extracted devices carry `pre_layout=0`, and with ng above 1 the
kit's model then read the best-code gain 3.9 dB low (19.5 against 23.4 dB on
the fingers, design run of `core` at typical, extracted). With `pre_layout=1` the merged
netlist came within 0.25 dB, but then the model adds its own estimate of the
wiring on top of the extracted one. The figures come from the extracted
fingers as signoff writes them, and `whole` misses the architecture's
10 minutes a corner.

**Gain peak at 2.32 GHz on the extracted core.** With Lg at 10 nH the first
extracted `whole` at typical put the chosen code's gain peak at 2.316 GHz and
S11 at -8.8 dB. The extraction adds about 60 fF on the gate (34 fF to vss,
10 fF to the source and 9 fF to the cascode node), which pulls the input
resonance down. A design run of the extracted core at the four corners gave
peaks of 2.41 to 2.44 GHz at 9 nH and 2.43 to 2.48 GHz at 8.5 nH, with S11 of
-9.1 dB at worst. Lg is now 8.7 nH.

**A schematic fault that the extracted core cannot see.** The first cut's
planted fault rewired the M1 gate in `lna.sch`. Once `whole` simulates the
extracted core, a schematic slip in the core no longer reaches the
simulation, and only a layout check would see it. The circuit fault now sits
in the detector, which stays a schematic, and the layout fault in the layout
script.

**Offset bench stalls.** Two mismatch samples stopped with "timestep too
small" on `det`: one at ss_hot on the 0.5 ns step from the A level to the B
level, and one at typical on the comparator's regeneration. The step now takes
2 ns, and the transient's step is held to 0.2 ns. Dropping `reltol=1e-4`
also cured the second one but moved offsets by up to 0.14 mV, so it stays.

**Offset over 16 samples.** With 8 samples the 3-sigma offset read 2.4 mV; with
16 it reads 3.2 to 3.4 mV at the four corners (design runs of `offsets`,
schematic),
above the 0.02 Vpk of a 150 mV drop. The calibration coupling went from 5 to
6.5 um a side, which raised the drop at the peak code to 237 mV at ss_cold and
308 mV at typical (design runs of `whole`, extracted core), and the rule now
pairs a 4.0 mV offset with a 200 mV drop.

**Detector swing short when hot at low supply.** `make crossings` gave a swing
of 228 mV at 150 mV input with fast devices at 85 C and 1.08 V, and 234 mV with
slow devices and fast passives at 85 C, against the 250 mV of row
detector_swing. The load went from 12 to 15.5 kohm (rppd 46 to 60 um long),
which gives 257 and 269 mV there (design runs of `detector` on the crossings'
configuration). The time constant with the hold is now about 16 ns, above the
architecture's 10 ns, and the settling row still holds with 53 to 57 ns at the
slow corners against 60 ns. Row detector_swing_hot keeps both crossings.

**A seed drew other mismatch in each bench.** ngspice draws mismatch in
netlist order, so sample k of the offset bench and sample k of `whole` gave
the comparator different devices, and the calibration with the largest-offset
sample was an ordinary sample. The sampler and comparator now come first in
`naptune`, the IP before the logic in `whole_tran.sp`, and the cells before
the buffers in `offsets.sp`.

**Offset after the draw order changed.** Once the sampler and comparator drew
their mismatch first, the 16 samples of `offsets` gave a sigma of 1.7 mV
instead of 1.05 mV, and 3 sigma reached 5.3 to 5.5 mV at ss_hot and ff_cold
(`make crossings`). A latch pMOS four times larger moved it little (1.70 mV at
typical). The input pair went from 16/1 to 32/1 um, which gave 1.29 mV, at
the price of the comparator's input capacitance (29 to 56 fF) and the share
that the swapped strobe keeps (91 to 86 %). The holds are now 18 times the
comparator's input, not the architecture's 35, because larger holds slow the
detector past three cycles. The offset row holds both tails at 5.0 mV, paired
with a 250 mV drop at the peak code.

**Offset row sampled at typical alone.** The first sign-off with the offset row
at every corner ran its 16 samples at typical only: a row with `samples` and
no `corners` draws mismatch at the typical corner. The row now lists the four
corners.

**Offset met only by its sign.** With the larger input pair the 3-sigma
spread at typical ran from -4.00 to 3.75 mV, and signoff refused a lone
maximum of 4 mV that the low tail met only by being negative. The offset has
either sign, so the row now holds both tails (at least -5.0 and at most
5.0 mV).

**Settled drains read as a missing prefix.** At typical the bank's worst drain
reads 0.045 mV, which signoff took for a figure printed without its unit's
prefix. The bench lists `settle_mv` as printed.

**Crossing limits judged by our own script.** The first `make crossings`
driver read the limits from the configurations and judged the figures itself,
3-sigma spreads included, which is signoff's work. The crossings
configuration now holds the block rows of `signoff/naptune.toml` that apply at
every corner, signoff judges them, and the driver only collects what signoff
prints and picks the largest-offset sample.

## Input pad and device descriptions

These were met while putting the RF pad and its ESD diodes on `rf_g` and
making the match and the gain peak hold under the four descriptions of the
core's devices (architecture, section Device descriptions). Design runs are
AC runs of the whole circuit's gain and S-parameter copies on the extracted
core, and the `match` runs are `signoff sim` of that bench, which puts (b),
(c) and (d) together from the extracted core and the schematics.

**The pad and the diodes cost 8 dB at a 50 ohm match.** The kit's
`diodevss_2kv` and `diodevdd_2kv` and the pad's own 31 fF put about 86 fF on
`rf_g`. Beside a gate branch that is itself capacitive, a shunt capacitance
scales the real part seen from the source by about (Xpad / (Xpad + Xgate))^2,
0.67 here. With the pad in place and Lg 7.0 nH, Re(Zin) fell from 30 to
21 ohm at Ls 0.36 nH, and a match to 50 ohm needed Ls 1.86 nH and Lg 9.0 nH
and left 16.0 dB of gain at typical (design runs). The signed-off circuit was
matched to about 30 ohm (S11 near -11 dB), which gives more voltage gain from
the pin, so the new input network is matched to 30 ohm again. Lg 7.7 nH and
Ls 0.63 nH gave 22.3 dB, but the peak of (c) sat 54 MHz above that of (a).

**The gain peak followed the description of M1.** In the signed-off circuit
the extracted fingers in the kit's RF model (c) peaked 58 to 78 MHz above
the same fingers in the default model (a), out of the band at every corner
(`match` on the circuit before this change). The default model gives every
extracted finger its full fringe capacitance (cfrw is 2e-16/ng), the RF
model nearly none, and the schematic's multi-finger devices get theirs back
through `pre_layout=1`. Against (a), (c) has 27 fF less gate capacitance and
38 fF less from gate to the cascode node on M1. The peak moves about 2.4 MHz
for each fF between M1's gate and `mid`, and hardly at all for the same
capacitance from the gate to ground or on `out`, because the cascode feeds
`out` back to the gate through that capacitance. A gate-source capacitor,
Cex, lowers the input network's Q and makes M1's own capacitances a smaller
share of the gate's, so the same difference moves the peak less. Design runs
at typical, each re-centred for about 30 ohm:

| Cex | (c) peak above (a) | Gain (a) | NF (a) |
|---|---|---|---|
| none | 54 MHz | 22.3 dB | 1.16 dB |
| 8 um | 34 MHz | 21.0 dB | 1.24 dB |
| 12 um | 22 MHz | 19.9 dB | 1.39 dB |
| 14 um | 16 MHz | 19.2 dB | 1.52 dB |
| 16 um | 10 MHz | 18.4 dB | 1.68 dB |

Cex is 14 um a side (about 300 fF). Rq went from 3 to 5 um (about 210 to
340 ohm), which won back 1.4 dB and raised the tank's loaded Q a little. Ls
is 0.8 nH.

**One gate resistance for 50 fingers.** In the RF model the kit applies its
fixed gate resistance (rgo, 40 ohm) once per instance, so the schematic's
50-finger M1 carried 40 ohm in (d) and lost 4 dB of gain, while the 50
extracted fingers of (c) carry 0.8 ohm. The layout draws M1 as two halves of
25 fingers around the mirror finger, so the schematic now has the same two
devices, M1a and M1b, and LVS merges them as before. (d) now gives 19.7 to
20.5 dB and a noise figure of 2.8 dB at worst (`match`).

**The calibration tone fell to half.** Cex and the pad load the gate, so the
6.5 um coupling capacitor brought only 61 to 70 mV of tone to the tank and the
detector dropped by 69 to 86 mV at ss_hot and ss_cold, against 250 mV in row
cal_swing (`whole` at those corners). The bench tone went from 0.2 to 0.45 V,
which gives 131 to 159 mV at the tank and a drop of 280 to 345 mV. The tone
that leaves through the RF pin rose with it, to about 20 to 23 mV peak.

**Code 15 on the row's limit.** The longer Rq moved the tank's resonance at
code 15 up to 2.400 GHz at ss_cold, the limit of row code15_resonance (`whole`
at ss_cold). The fixed tank capacitor went from 36.0 to 36.4 um, which gives
2.388 GHz at the cold corners and still 2.58 GHz at code 0 at ss_hot.

**The peak's window is as wide as a code step and the corners' spread.**
Calibration keeps the code with the most gain at 2.44 GHz, so the peak lands
within half a step of where a continuous bank would put it, and a tie between
two codes can keep either. At ss_hot the chosen codes are 1 and 2, where a
step is about 50 MHz, and at ss_cold codes 12 and 13, about 30 MHz. The
response's own tilt also moves with the corner (the on-chip Ls spreads with
Ld, and the input's Q with temperature), so that a continuous bank would
peak about 15 MHz low at ss_hot and 20 MHz high at ss_cold. With Lg 5.9 nH
ss_hot kept code 2 and peaked at 2.398 GHz, with Lg 5.5 nH ss_cold kept code
12 on a 0.02 dB tie and peaked at 2.476 GHz (design runs of `whole` and
`match`). Lg 5.6 nH puts ss_hot at 2.448 GHz (code 1) and ss_cold at
2.470 GHz (code 12), on the edge of row peak_band.

**(c) stays 26 to 44 MHz above (a) at some corners.** Cex brought the shift
of (c) within 20 MHz at ff_cold and at most spreads, but not at ss_hot (38 to
44 MHz, where (a) keeps code 2 and (c) code 2 as well) and not at ss_cold with
the corner's own spread (26 to 30 MHz). At the same code the tank itself of
(c) sits 15 to 28 MHz higher, because the bank's off switches and M2 lose
their fringe capacitance in the RF model too, and a code step is 30 to
50 MHz, so whenever (a) and (c) keep the same code their peaks differ by the
tank's shift plus what is left of the input's. Recorded attempts, all design
runs: a 50 ohm and then a 30 ohm match with the pad alone (54 MHz at
typical); Cex of 8, 12, 14 and 16 um (34 to 10 MHz at typical, 32 to 36 MHz
at ss_cold for 12 and 14 um); Rq at 5 and 8 um with Cex 14 um (26 and
28 MHz at the cold corners); a cascode of 24 fingers instead of 40 (38 to
48 MHz at tt and ss_hot); and Cex raised by another 160 fF (24 MHz at
ss_cold, 2 dB more noise at ss_hot). Row match_shift_rf stays in
`signoff/pending` with its best figure.

## Held levels

**Held levels read before they settle.** The `settle` bench holds the
detector level of codes 7, 8, 3 and 4 after the code changes of the first two
search steps (7 and 8 after the settling wait, then 8 to 3 and 3 to 4) and
compares each with the same hold after 160 ns of tracking the same code, at
the same phase of the tone. On the circuit before this change (extracted
core, Lg 8.7 nH, a 0.2 V tone; tt and ss_hot through `signoff sim`, ff_cold
and ss_cold by hand on the same netlist) the held levels were off by:

| Code change (hold), mV | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| first code, 7 (A) | -10.99 | -70.29 | -5.86 | -91.46 |
| 7 to 8 (B) | -14.56 | -72.84 | -5.77 | -101.29 |
| 8 to 3 (A) | -2.24 | +18.30 | -1.10 | -5.91 |
| 3 to 4 (B) | +0.28 | +12.24 | -1.04 | -6.25 |

The error is mostly the holds' history, not the kick of the code change.
Both holds started empty after power-up, because the logic kept them open
until the first code, so the first step moved each by 0.5 to 0.65 V. Every
later hold starts from the level of the previous comparison. A hold follows
`det` through the sampler's transmission gate, and at the detector's levels
(0.45 to 0.9 V) neither device of the gate has much overdrive, so the hold's
time constant was about 17 ns at tt and above 20 ns at the slow corners. The
dip of `det` at a code change (to about 0.1 V within 1 ns at 7 to 8)
recovers in the same way, but the one-code step 3 to 4 left only 0.28 mV at
tt.

Attempts, design runs of the detector and the sampler with a stepped tone
(schematic) unless named otherwise:
- A detector three times stronger (M1 48/0.13 um in 24 fingers, 5.2 kohm load,
  17 um coupling, 7 um filter) cut the first track's error from -11.9 to
  -1.6 mV at tt but only to -14.9 mV at ss_hot and -28.2 mV at ss_cold,
  because the transmission gate then sets the time constant. Six times left
  -10.2 mV at ss_hot.
- With the gate's devices eight times wider as well, and both holds tracking
  during the settling wait, the bench run by hand on the extracted core read
  0.99 mV at worst (ss_hot). That detector kept its own rows and the offset
  at tt (-4.00 to 3.72 mV over 16 samples), but its ripple at `det` rose
  from 9 to 23 mV and its supply current to 230 uA, and neither the offsets
  at the other corners nor the whole circuit were run with it. It is not in
  the circuit.
- Tracking alone: the logic now puts the first code out at enable and both
  holds follow it through the 8-cycle wait, then B is opened and tracks the
  next code. It adds no cycle. With the present circuit (Lg 5.6 nH, 0.45 V
  tone) the `settle` bench gives:

| Code change (hold), mV | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| first code, 7 (A) | +0.18 | -0.78 | -0.01 | -0.23 |
| 7 to 8 (B) | -1.17 | -3.39 | +0.49 | +1.19 |
| 8 to 3 (A) | -2.43 | +27.08 | -1.06 | -2.19 |
| 3 to 4 (B) | +0.79 | +15.02 | -1.06 | -1.73 |

The later steps missed 1 mV, worst at ss_hot, where the level moves by
190 mV between codes 8 and 3, and the model added each measured residue to
its hold with its sign. The chain itself was rebuilt afterwards (below).

**The hold carries the tone's ripple.** In a design run of the calibration
timing on the extracted core at typical, hold A carried 2.1 mV peak to peak
at 2.44 GHz while tracking, and `det` 183 mV. Holds A and B are taken
146.4 tone periods apart, so they meet the tone 0.4 of a period apart and
the comparison carries part of that ripple beside the offset. The `settle`
bench compares each hold with its settled value at the same phase, so it
does not count this.

**Hold chain slower than its 10 ns.** The held level follows `det` through
the detector's load and the sampler's transmission gate into the hold. We
measure the chain on a short deck of the detector and the sampler, with 56 fF
on each comparator input: a 2.44 GHz tone from 50 ohm whose amplitude steps
at each three-cycle track window (0.15, 0.05, 0, 0.15 and 0.10 V peak, so
`det` moves by 160 to 380 mV), against the same hold tracking each amplitude
for the whole run, read at the same instant. The time constant is taken from
the error 30 and 10 ns before the hold opens, each averaged over one tone
period. On the first cut this read 17 to 19 ns at tt, with 10 to 12 mV left
at the hold instant (design run, schematic). Three causes add up: the
15.5 kohm load, the 1/2 um gate, which is several kohm at mid-rail on 1.08 V,
and the detector's gate bias, which dips at a level step and recovers through
its 7.5 kohm feed and a 6 uA diode. Design runs of that deck at ss_hot,
schematic:

| Change, each on top of the one before | Time constant | Worst residue |
|---|---|---|
| gate 8/16 um, first-cut detector and 1 pF holds | 20 ns | 15.5 mV |
| M1 32 um on a 7.75 kohm load, 300 fF coupling | 12.5 ns | 2.2 mV |
| holds 0.6 pF, gate 4/8 um, 0.3 pF filter on `det` | 11.5 ns | 1.25 mV |
| bias diode and its feed at twice the current | 10.3 ns | 0.76 mV |

The chain now has M1 at 32/0.13 um with a 14.1 um coupling capacitor, a
30 um rppd load (7.75 kohm), the bias diode at 16 um with 12 uA, holds of
20 um (0.6 pF) behind 8/16 um gates in 4 and 8 fingers, and the filter on an
inner node behind a 1 kohm rppd (next entry). `signoff sim` of the `settle`
bench on the extracted core gives, on the sources of e60f19b:

| Code change (hold), mV | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| first code, 7 (A) | +0.00 | +0.01 | +0.01 | +0.00 |
| 7 to 8 (B) | -0.02 | -0.09 | +0.01 | +0.02 |
| 8 to 3 (A) | -0.09 | +0.40 | -0.06 | -0.05 |
| 3 to 4 (B) | +0.06 | +0.17 | +0.02 | +0.02 |

On the same circuit the short deck reads a time constant of 8.1 to 8.9 ns
at tt, 9.7 to 10.5 ns at ss_hot, 6.8 to 7.4 ns at ff_cold and 7.4 to 7.6 ns
at ss_cold, with 0.79 mV at worst at ss_hot, except for one window (next
entry). The holds carry up to 3.5 mV peak to peak at tt and 6.9 mV at
ff_cold while tracking (design runs, schematic).

**The gate at mid-rail when cold is still slow.** In the same deck at
ss_cold, the window whose `det` ends at 0.54 V reads 14 ns and leaves
2.3 mV of a 310 mV step, because at -40 C and 1.08 V neither device of the
gate has overdrive left at that level (the hold there carries only 0.4 mV of
ripple, a sign of the gate's resistance). The `settle` bench at ss_cold holds
levels of 660 to 775 mV and does not reach it, but a calibration at ss_cold
comes near it at the peak code, since `det` idles at 894 mV there and the
earlier circuit's `whole` bench dropped 288 mV at the peak code. This is not
mended yet. A wider pMOS or a bootstrapped gate are the next levers, and
either must be checked against the holds' ripple at ff_cold.

**The faster chain put the tone on the holds.** With the filter on `det` and
a low-resistance gate, the holds carried up to 9.8 mV peak to peak at tt and
12.4 mV at ff_cold while tracking, against 2.0 mV for the first cut at tt
(short deck, schematic), because the gate no longer isolated the hold from
the RF current on `det`. That ripple reaches the comparison beside the
offset. The filter capacitor (12 um, about 0.22 pF) now sits on an inner node
of the detector, and a 1 kohm rppd leads to `det`, so the hold sees a second
RC section whose resistor does not move with the corner. That brought the
ripple at ff_cold to 6.9 mV for a time constant 0.2 ns longer at ss_hot. The
`detector` bench, whose 1 pF stand-in hold sits on `det`, now reads 2.8 to
6.4 mV of ripple against 7.4 to 12.0 mV before.

**A shorter gate feed cost swing.** Halving the detector's gate feed (rhigh
1.5 um) cut the time constant at ss_hot to 9.4 ns, but the swing fell by
about 9 %, to 241 mV at 150 mV input with fast devices at 85 C and 1.08 V,
under the 250 mV of row detector_swing_hot (design runs of `detector`,
schematic). The feed stays at 3 um, and the bias diode was made stiffer
instead.

**Costs of the faster chain.** The smaller holds keep less of the difference
at the swap (hold_keep_pct 76 to 80 % against 84 to 87 %), and the offset
row's 3-sigma tails widen a little. The detector draws twice the current
(idle 34 to 63 uA, at most 193 uA at 500 mV input at ff_cold, against the
0.2 mA budget line). Figures per corner, `signoff sim` of `offsets` and
`detector` (16 samples, schematic):

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Swing at 150 mV input, mV | 345 | 314 | 379 | 356 |
| Swing at 85 C and 1.08 V, mV | | | 266 | 279 |
| Settling to 2 %, ns | 34.0 | 41.0 | 28.7 | 29.9 |
| Ripple on the 1 pF stand-in, mV | 4.0 | 2.8 | 6.4 | 5.1 |
| Supply current idle, at 150 mV and at 500 mV input, uA | 47, 91, 157 | 34, 71, 128 | 63, 118, 193 | 35, 86, 156 |
| Offset, 3-sigma tails, mV | -4.28 to 3.93 | -4.07 to 3.76 | -4.45 to 4.07 | -3.81 to 3.44 |
| Share kept at the swap, % | 78.7 | 80.0 | 77.0 | 76.3 |

**The settle bench takes 8 minutes a corner.** It runs 1.34 us of the whole
IP with the extracted core at a fortieth of the carrier period (0.42 s per
ns), against the 3 minutes budgeted, and the model bench runs it again for
every sample. A run at twice the step read 3.4 mV instead of 0.8 mV for the
3 to 4 step at tt, so the step stays. Joining the core's
parallel fingers later brought it to about 4 minutes (section CI time).

## Benches for the margins

**Input IP3 read at one level.** The two-tone deck ran at -30 dBm a tone
only. On the extracted core at typical the third-order products do not rise
3 dB per dB over -40 to -20 dBm, because they partly cancel near -25 dBm, so
that one level read 3.5 dB above the worst of five. The deck now picks its
own code of most gain at 2.44 GHz, runs -40, -35 and -30 dBm a tone, prints
the intercept at each and the slope of the products, and reports the lowest.
The cubic stand-ins of the tests pin the worst with it at the first level
and at the last.

**Stability held at the chosen code only.** The AC deck now also sweeps
0.5 to 8 GHz at code 0 and code 15. In a design run at typical (code 5, before
the pad) K was 7.58, 7.78 and 7.87 at codes 0, 5 and 15 and abs(Delta) 0.973,
0.975 and 0.979, so both limits came from the end codes.

**The AC deck kept every plot.** Each `reset` in a loop keeps the plot of
the run before it. The loops now end with `destroy all`, and what later lines
need is carried across as text. A design run of `whole_ac.sp` on the
extracted core peaked at 0.83 GB before and 0.23 GB after.

**The match bench ran 388 s at tt.** Its S-parameter copy doubled the (c)
circuit for every code point. The copy now sits behind `.if (ports == 1)` and
is read in only for S11, which brought tt to 106 s with the same figures.

**signoff reads standard error too.** A first probe of the match bench that
printed the SIGNOFF variables as `name=value` got them judged as figures. The
bench prints only its figures in that form.

**A stand-in tank that did not tune.** ngspice's switch element is open in AC
whatever its state, so the match test's stand-in switches its units with
resistors whose value follows the code line.

**One loop keeps its plots.** The detector bench's level sweep still keeps
its nine plots, because its result vectors are filled across them. They hold
the detector schematic alone, a few MB, so it was left as it is.

**A passive test read the new tone.** The passive stand-in of the calibration
transient works out its detector drop for a 0.2 V tone, and read 759 mV once
the deck's tone went to 0.45 V. The test now sets the tone it was worked out
for.

## Kit and tools, second round

- In a `.control` block, `{$k}` ends a variable's name inside a word
  (`code{$k}_ghz`), while `$&vec[1]` does not substitute at all.
- `log10(0)` gives -inf without an error, while `db(0)` is an error.
- A `meas ... integ` whose window lies after the end of the run returns 0
  instead of failing, so the IP3 deck checks that each run reached its end.
- `vector(n)` holds 0 to n-1, not zeros.
- `destroy all` also removes the vectors made with `let`, so a figure read
  after it must be kept as text with `set`.
- Magic writes the GDS even when its own checks leave feedback entries (a
  via stack of 0.6 um too short for TopVia1), so `make layout` now fails on
  "problems occurred" in its log.
- `make crossings` rebuilds the layout, which deletes the GDS first, and the
  model benches started beside it found no layout. Layout builds and runs
  that read the GDS must not overlap.

## Layout

These were met while drawing `lna_core` and running its configuration.

- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the
  kit's deck saw no resistor. `layout/resistor_layers.py` adds both layers over
  the resistor bodies after Magic has written the GDS.
- Magic's cap_cmim check clips a side above 30 um, which would have shrunk Cdc,
  Cdec and Cf. The script passes `wmax 0 lmax 0`.
- The rhigh heads of R_B had 0.133 um2 of Metal2, under the 0.144 um2 minimum
  (M2.d). Both heads are widened in the top cell.
- The generator's gate via on the 0.5 um pull-ups sat 0.16 um from the drain
  and source strips (M2.b). The pull-ups are drawn without it, and their gates
  change layer above the device.
- A stub joining the dummy unit to the `out` mesh left a 0.2 um notch in
  TopMetal1 (TM1.a, TM1.b). It is now one rectangle.
- Port labels placed over Via2 were moved onto the via by Magic, so they sit on
  bare Metal3.
- The first planted layout fault tripped a guard in the layout script, and a
  build that stops is no catch. The fault is now a typo in the bank pattern,
  which LVS catches.
- `make layout` deletes the GDS before it rebuilds it, so a second `make` at
  the same time read a missing file, so layout builds must not overlap.
- In the project's own spacing check, KLayout's default shielding hid the space
  between two wide lines, so the check turns shielding off. A test case whose
  N+ area landed 15.9 um from its tie instead of 21 um came from `DTrans(5, 0)`
  read as a rotation code; the cases shift with a vector.

- The layout fault's patch carried `set rq_l 3.0` as a context line, and
  once Rq went to 5 um it applied only with fuzz. Its hunk was written again
  with the same slip.
- At 3 um, Rq's top head reached the `out` strip on TopMetal1 by 0.03 um.
  At 5 um it sits 2 um higher, so TopMetal1 is drawn over Rq up to the head.

## Model and logic

These were met while building the real-number model, its bench and the
logic's own benches. The figures come from design runs of the model bench,
by hand on the schematic at typical (`tclsh benches/model.tcl`) and through
`signoff sim` on the extracted core at ss_hot.

**The whole circuit's AC deck read 0.25 dB high.** The model bench's core
deck, with the same core, inductors, detector and mixer pair, gave 21.29 dB at
code 6 on the schematic at typical, while the code sweep of `whole_ac.sp` gave
21.54 dB. Two bench faults made the gap. The S-parameter copy shared the gain
copy's code lines, so each buffer drove two banks (0.11 dB through the off
switches' gates), and the gain copy's calibration input was grounded without
the tone source's 50 ohm, which damps the gate a little (0.14 dB). Copy B now
has buffers of its own, and copy A's calibration input has its 50 ohm. The two
decks then agree to 0.001 dB, and the noise figure at typical on the schematic
rose from 1.08 to 1.15 dB with the 50 ohm's own noise.

**Model gain off by 0.87 dB at ss_hot.** The first model took one
transconductance from the pin for every code. On the extracted core at ss_hot
the measured transconductance fell from 185 mS at code 0, where the tank is
inductive at 2.44 GHz, to 161 mS at code 8, where it is capacitive, so the
model read 0.87 dB low at code 0 and 0.42 dB high at code 8. out feeds back
to the input through the cascode, so the model now has a feedback
admittance F with gain gm Z / (1 - F Z), fitted over the 16 codes. The largest
error at ss_hot fell to 0.15 dB. A first-order fit of F read its real part
15 % low on a test case with |F Z| near 0.07, so the fit is repeated with the
second-order term from the previous pass.

**Icarus and strings.** Icarus 13 can't match a string in a case statement
(it stops with an operand width error at run time) and has no `getc`, so the
parameter reader uses an if chain and indexes the line. The older Icarus 12
in /usr/bin can't compile `continue`, so the reader doesn't use it either.

**ngspice and file names.** `wrdata gain_$k.txt` wrote a file named `gain_`,
because ngspice reads `$k.txt` as one variable name. The files carry no
extension. A noise sweep of more than one point leaves its integrated noise as
the current plot, so the deck goes back to the spectrum with
`setplot previous`.

**A scratch configuration lost its models.** A copy of `signoff/naptune.toml`
made with `sed` on the `include =` line also replaced the `[spice]` include
list, so every deck of that run missed its inductor models. Scratch
configurations are plain copies.

**Part of the transient-to-AC gain gap was the AC deck.** With the two bench
faults of `whole_ac.sp` mended, the AC gain at typical on the extracted core
fell from 24.5 to 24.16 dB (`make datasheet` run of the whole bench), and the
transient gain stayed at 23.49 dB. Of the 0.67 dB left, gear integration
(0.16 dB) and the transient supply's 0.1 ohm (0.30 dB) account for 0.46 dB,
and about 0.2 dB is not traced.

**The detector is kicked at a bank code change.** In the same run the
detector output dips from about 0.68 to 0.18 V when the first code (7) is
switched in at 0.56 us, and again when code 8 follows at 0.62 us, and it is
still recovering at the end of the first track window. The calibration
still ended within 0.10 dB of the best code at every corner in the sign-off
runs and in the crossings, but the model's first-order detector leaves this
kick out, so the model's calibrations did not cover it. The model now adds
the residues of the `settle` bench to its holds (section Held levels).

**A result name built in a loop.** The first edge count in `whole_tran.sp`
looped over the two clock nodes and echoed `result ${node}_edges`, which
ngspice printed as written, so both counts had one name and the bench's
reader refused the log. The two counts are written out one after the other.

**Two model runs in one folder.** The first `scripts/model_parameters.tcl`
opened each `signoff sim` as a pipe with its output redirected, which Tcl
refuses after it has started the first run. The second try then met that run
still working in the same folder, and signoff stopped. The script now reads
each pipe into its log, and it was run again once nothing else ran.

**Tests that caught the fits.** The first `tests/model_test.tcl` found that a
flat transconductance passed the input-stage fit with a Q of 3e-6, and that a
printed `nan` was taken as a number. The fit now refuses a Q below 0.1, and the
reader refuses nan and inf.

**The datasheet script looked in the wrong folder.** `whole.tcl` runs both of
its decks in the one run folder, while the plot script looked for the AC and
transient files in folders of their own, so the first `make datasheet` stopped
after 18 minutes of simulation. The paths now match `whole.tcl`.

**The model's holds took fixed residues.** Each hold carried the residue
that the `settle` bench measured for one kind of code change, while the real
residue is the part of each step that the track leaves, so a calibration
with other levels carried the wrong one, and every model run paid for the
8-minute `settle` deck. The holds now follow the chain as built (section
Model of the README), fitted from the chain deck of the detector and sampler
alone, and `settle` stays a bench of its own.

**The chain deck took 100 s.** The first chain deck, at a fortieth of the
carrier period with gear integration and the logic's buffers on the track
lines, took 102 s at typical by hand. The sampler's 54 devices set the pace
(about 1 ms a time point), so KLU and a looser reltol gained nothing.
Gear at a twentieth read the held levels 0.7 mV low, while trapezoidal
integration at a twentieth read them within 0.1 mV of gear at a fortieth, so
the deck uses trapezoidal integration at a twentieth. The track lines are
driven with the buffers' edges but without the buffers, which took a fifth
of the run. The deck takes about 40 s.

**The detector bench's transfer is not the held level.** At typical the
holds settled 3 to 7 mV above the detector bench's transfer at the same
tone, and 11 mV above it near 0.13 V at the best code's neighbours. Three
causes add up. The bench reads each level after 60 ns with 1 pF directly on
`det`, when it is still 2 to 2.6 mV from its end (150 ns runs read 0.7394
and 0.5725 V at 0.10 and 0.15 V of tone, against 0.7415 and 0.5751 V). Its
nine points are 50 mV of tone apart where the transfer bends, so linear
interpolation misses by up to 3 mV. Most of all, through the transmission
gate `det` carries its full ripple at the tone, and the hold settles above
`det`'s own average. The chain deck therefore climbs its own staircase with
the holds off, fits each stair's end (`det` alone settles with 3.7 ns), and
moves it onto the settled held levels of its track windows. Below the
lowest of those the shift falls to zero with the tone, because a first fit
that kept it constant moved the no-tone level by 11 mV.

**One fixed pole missed at ss_hot.** A single time constant fitted the
typical tracks to 0.09 mV rms (19 ns) and held the model within 0.32 mV of
the deck, but at ss_hot it fitted to 0.71 mV rms and left the model 6.4 mV
from the deck. Fitted track by track, the pole at ss_hot ran from 24 ns near
0.70 V to 37 ns near 0.49 V, and within one falling track it slowed from 21
to 37 ns, because the transmission gate has least overdrive near mid-rail
of a 1.08 V supply. The pole is now a line in the held level. A fit of that
line's scale to the settling wait, where both holds rise from 0 V, failed
(16.9 mV rms), because the gate passes far more near 0 V than the line says,
so the wait has a fixed pole of its own, fitted from empty holds over its
second half.

**det's lag read as a slow hold.** On stand-in cells with a 20 ns hold and
a 2 ns detector, a fit that started each track from its first average 2 ns
in read 24 ns and a slope of -13 ns/V, because the detector was still moving.
The tracks are fitted from 10 ns in, where the stand-ins read 20.7 ns.

**Icarus and the chain check.** Icarus 13 answers "sorry: unpacked array
parameters are not supported yet" and refuses an array element as the
target of `$value$plusargs`, so the chain check spells its steps out and
reads each tone level into a scalar first.
## CI time

**The calibration transient took 12 to 29 minutes a corner.** A clean clone
of the margins' landing ran 57 minutes on this machine and more than two
hours on another one, where `whole` at ff_cold and one model sample passed
their 30-minute time-outs. The extracted core has 215 single-finger
transistors (50 for M1, 40 for M2 and 120 for the bank's switches), and each
is its own PSP instance, so almost all of each time step went into
evaluating devices. A step twice as long (T/20) gained only 18 % in a 500 ns
design run of `whole_tran.sp` at typical, because the step is also held by
the truncation error (ngspice lowers trtol to 1 when a deck holds XSPICE
devices), and the KLU solver gained nothing. The transient benches
(`whole_tran.sp` and `settle`) now join the extracted core's parallel
fingers before the run: fingers on the same four nets with the same width
and length become one instance with m set to their count and the mean of
their junction areas and perimeters (`match::joined_fingers`), which leaves
15 instances in the core. With `signoff sim` at typical, `whole` went from
13.0 to 4.9 minutes and `settle` from about 8 to 4.0 minutes, with the same
figures to the last printed digit (settle residues +0.1761, -1.169, -2.4337
and +0.7889 mV both ways, cal_swing_mv 340.27 against 340.23). At ff_cold
`whole` took 5.2 minutes. The AC decks keep every finger, so the small-signal
figures are still those of the extracted fingers as drawn.

**Fingers joined with ng were another circuit.** The first join made one
device of ng fingers with the summed areas. The kit's model then splits the
drain and source perimeters its own way, and in a design run of four 5 um
fingers against one 20 um device of four fingers the drain carried 12.7 fF
against 9.7 fF. In the core's AC sweep of the model bench at typical, the
tank's response to the calibration input at code 7 rose from 0.345 to 0.382 V
per volt, and `settle` read 4.45 mV for the 8-to-3 step instead of 2.43 mV.
With m and the mean areas the same design run gives 12.7 fF both ways and the
AC sweep agrees to six digits, so the join uses m. The kit's device declares m
itself and passes it to the model as its multiplier, so ngspice does not drop
it the way it can on a project subcircuit.

**The new detector moved a code choice at ss_hot.** The rebuilt detector has
twice the input device behind twice the coupling capacitor, so it puts about
15 to 18 fF more on `out` (code 0 of the tank moved from 2.580 to 2.572 GHz
at ss_hot and from 2.808 to 2.800 GHz at typical in `whole`). At ss_hot the
extracted fingers (a) then found code 1 a hair better than code 2 at
2.44 GHz, while (b) and (d) kept code 2, so `match` read -24 MHz for
match_shift_schematic and -30 MHz for match_shift_rf_schematic, both rows
that were met before (`signoff sim` of `match` at the four corners). The
fixed tank capacitor Cf went from 36.4 to 36.25 um, about 16 fF less, which
gives back the tank of before: the same run reads 16 and 10 MHz at ss_hot,
and every match row except the pending match_shift_rf is met at the four
corners. DRC and LVS of the core pass with it, and its bounding box is
13,233 um2.

**The flow raced under the tests' make.** The first clean-clone run with the
tests and both sign-offs side by side (`make -k -j4` inside `make test`)
ended with the flow bench giving no slack: the OpenROAD flow's own make
inherited `-k -j` and its job server through MAKEFLAGS, looked for
`2_1_floorplan.sdc` before the floorplan step had written it, and stopped
short of `finish`. `flow/flow.tcl` now clears MAKEFLAGS, MFLAGS and MAKELEVEL
before it starts the flow, and `make test` starts each sign-off without them.
The flow bench run by hand with `-k -j4` in MAKEFLAGS then gave 7.169 ns of
setup slack, 0.112 ns of hold slack and no routing violation.

**Every AC operating point went through gmin stepping.** The core sweep of
the model bench and the AC deck of `whole` set each code with alterparam and
reset, and each reset read the deck again and solved a fresh operating
point. ngspice's log showed that none of them converged by direct Newton
iteration: each spent its 100 iterations there first and then stepped gmin.
The decks now set the four code sources with alter, which keeps the circuit,
and `.option noopiter` starts each operating point at gmin stepping. In
design runs of `signoff sim` at typical, the model's core sweep went from
19.7 to 5.7 s and `whole`'s AC deck from 48 to 14.7 s, with the same figures
(gain_err 0.1632 dB, model_hold 0.307 mV, the peaks 2.407 and 2.469 GHz, and
every `whole` figure at typical to the last printed digit).

**The offset bench stepped at 0.2 ns.** Its runs of 220 ns hold about 1,100
time points from the step limit alone, each some 2 ms of device evaluation.
At a limit of 0.5 ns the same two runs of a design run at typical took 5.6
instead of 7.4 s, and at 1 ns more iterations a point gave back most of it.
The two binary searches also share their runs now: each run bisects the
wider of the two order intervals, and each strobe's decision narrows every
interval that holds the step, which ends on the same interval of span/128.
`signoff sim` of `offsets` at the four corners with 16 samples each then
took 12 to 17 runs a sample instead of 18, and gave 3-sigma figures of 2.62,
2.56, 2.72 and 2.52 mV at tt, ss_hot, ff_cold and ss_cold, against 2.61,
2.54, 2.73 and 2.52 at 0.2 ns: a few decisions moved by one step of the
grid (0.094 mV).

**A coarser chain deck read the holds 0.9 mV off.** The chain deck is the
largest part of a model run (95 s quiet at typical on this machine). At ten
points a carrier period instead of twenty, trapezoidal integration took 35 %
less time, but read the held levels up to 0.9 mV and the staircase's levels
up to 0.9 mV away from the finer run, against the model_hold row's 1 mV, so
the deck keeps twenty points a period. A looser reltol saved 4 %, because
the step limit holds the step.

**The model's calibrations worked out the tank at every 0.25 ns step.**
Each of the model bench's 141 calibrations took about 0.27 s in Icarus,
38 s in all at typical, because the step block worked out the tank's
response and det's level at every step of 0.25 ns, though they change only
with the code, the tone and the spread scales, and because the check that
some code could place the peak in the band scanned all 16 codes on a 1 MHz
grid even after one had. The step block now works the two out again only
when one of their inputs has changed, and the scan stops at the first code
that places the peak in the band. The same 141 calibrations of the typical
run then took 11.8 s and printed the same lines, byte for byte, and a
`signoff sim` of `model` at typical gave the same figures with 9.2 s of
calibrations against 42.5 s.

**Settle ran last, on half the cores.** In the clean-clone run of 2b58e27
(2226 s, 1841 s of benches and 378 s of faults), signoff started the benches
in the order of their first rows, locked rows first: `whole` and `model`,
then the logic, the flow and `iip3`, then the project's own in the order of
the configuration, which put `settle` last. Its four runs of about 6 minutes
then ran for the last 7 minutes of the benches with four or five runs on
eight cores. The configuration now gives `settle` and `match` first among
the project's own rows, so the short offset, bank and core runs fill the
end.

**The offset bench solved to a tenth of its tolerance.** Each of its runs
at reltol 1e-4 took about 3.5 Newton iterations a point, nearly all of its
time in the devices' evaluation. At ngspice's default of 1e-3, a design run
of eight mismatch samples at typical (`signoff sim` of `offsets`, two at a
time) took 1.75 times less time and gave the same thresholds but for one
sample, whose two moved by one step of the grid (0.094 mV); trapezoidal
integration at 1e-3 moved four samples and saved no more. The two runs at
plus and minus the span, which checked that the comparator decides both
signs before the searches began, are gone: a threshold beyond the span or a
comparator of the wrong sign now leaves its search's interval on a bound,
which the deck reports as an error, and the share that the swap keeps
(hold_keep_pct) comes from the first two runs of the search, whose steps
differ by half the span. It moved from 79.51 to 79.60 % to 79.44 to 80.04 %
over those samples, which changes the model's held level after a swap by
microvolts. `signoff sim` of `offsets` (sampler and comparator as
schematics) at each corner with 16 samples then
took 13.8 runs a sample on average, 14.6 s a sample with eight at once, and
gave 3-sigma figures of 2.63, 2.56, 2.72 and 2.57 mV at tt, ss_hot, ff_cold
and ss_cold, against 2.62, 2.56, 2.72 and 2.52 mV before.

**The bank bench stepped at 50 ps with no tone.** Its 1.22 us of code
changes ran with a step limit of 50 ps though no RF tone runs in it. At a
limit of 0.5 ns, with the error control taking the code edges, design runs
(`signoff sim` of `bank`, extracted core) took 11.6 s instead of 61 s at ss_hot and 10.2 s
instead of 57 s at ff_cold, and read 0.684 mV against 0.767 mV at ss_hot and
0.001 mV in both at ff_cold, against the row's 10 mV.

**A chain deck at sixteen points a period read another ripple.** At sixteen
points a carrier period instead of twenty, the chain deck took 40 s instead
of 50 s at typical and its held levels stayed within 0.2 mV, but the A-B
ripple read at the hold instants went from 3.10 to 1.99 mV and the typical
calibrations' worst loss from 0.084 to 0.0003 dB. At forty points a period
it read 2.93 mV and the same loss, in 104 s (design runs of `signoff sim` of
`model` at typical, the chain deck's detector and sampler as schematics), so
twenty points a period stays.

**The load-inductor fault reran the model bench at four corners.** Its row,
model_agree, holds every corner, and signoff reruns a fault's row at each,
so the fault phase ran four model runs after the benches, two at a time
(378 s of the clean-clone run of 2b58e27). The fault shows only where the
corner spreads the inductors, and a design run under the patch (`signoff
sim` of `model`, extracted core) read 3.64 dB at ff_cold and 3.33 dB at ss_hot against the
row's 1 dB. Row model_agree_spread holds the same figure to the same limit at
ff_cold alone, and the fault aims at it, so it reruns one model run.

**CI in 13 minutes.** The clean-clone run of 52a0bee with an empty HOME,
after the cuts above, took 798 s: 696 s of benches and 98 s of faults, about
92 CPU-minutes of runs against about 210 in the run of 2b58e27 (2226 s). The
run of 0294284, whose AC decks take each code's bits from one defined
function and give the same sweeps, took 774 s with the same figures. Part
of that is the machine's own speed: `whole`, `settle` and `iip3`, whose decks
did not change, ran 1.3 to 2.1 times faster a run (`whole` 1.9 times). The
rest is the cuts, beside that factor: the offset bench went from 0.86 to
0.24 minutes a run (3.6 times), the bank bench from 1.7 to 0.13 (13 times),
the model bench from 4.6 to 1.9 (2.4 times), and its fault to one run
instead of four. ci_time is
off the pending list, and the README gives the bench-by-bench minutes.

## Peak placement

These were met while making every code that the search can latch peak inside
2.40 to 2.48 GHz. "Design calculation" means the model's gain equation with
its fitted parameters of the named circuit, evaluated outside the bench: each
code's gain at 2.44 GHz and its gain peak, the detector's fitted transfer for
the held levels, and a search with the offset and an A-B error on the held
difference, over the specification's spread about nominal.

**Latchable codes reached 2.39 and 2.49 GHz inside the spread.** With a
loaded Q, Q_T, of 5.2 to 5.7 the dead zone of the margins' circuit, the
offset row's 5 mV, twice the 1 mV of row settle and the A-B ripple (2.2 to
5.9 mV) over the detector's slope (58 to 72 mV/dB), was 0.13 to 0.18 dB. At
Q_T of 5.3 that takes in tanks up to about 40 MHz from 2.44 GHz beside the
bank's 30 to 56 MHz step. The input network adds its tilt, and cap_cmim moves
it as well as the tank, because Cex and Cdc are cap_cmim: the model bench's
run with the MIM capacitance 10 % up puts the input's resonance 1.9 to 2.2 %
lower and its Q 3 to 6 % higher. The design calculation on that circuit put
latchable codes at 2.392 to 2.494 GHz over the spread. A higher Q_T narrows
the tanks that a dead zone admits and cuts the tilt, but the gain rises with
it (23.3 dB at Q_T 7.4 with the damping resistor taken out alone), and the
input IP3 stretch wants the output swing small. So the tank went to a higher
Q at a lower impedance: the 340 ohm rppd damping (2.9 mS of about 10.7 mS) is
gone, Ld went from 1.2 to 0.96 nH, Cf from 36.25 to 41.5 um a side (2.0 to
2.6 pF) and the bank's units from 10 to 11.2 um (152 to 190 fF) to keep the
tuning range, and Lg from 5.6 to 5.7 nH to put the input about 1 % lower. The
switches keep their size, so each unit's switch has a Q of about 24 instead
of 30. Design calculations of the alternatives, the first three on the
margins' parameters with the tank scaled, the last on the built circuit's own:

| Tank | Gain | Least end-code margin | Latchable peaks over the spread |
|---|---|---|---|
| Q_T 5.3, Ld 1.2 nH with damping (the margins' circuit) | 20.1 to 20.9 dB | 16.3 mV | 2.392 to 2.494 GHz |
| damping taken out, Ld 1.2 nH | 23.2 to 23.7 dB | 23.0 mV | 2.409 to 2.480 GHz |
| no damping, Ld 0.9 nH, Lg 1 % up, tone 0.85 of today's | 21.1 to 22.2 dB | 9.6 mV | 2.407 to 2.474 GHz |
| no damping, Ld 0.96 nH, Lg 5.7 nH, today's tone (built) | 21.0 to 22.0 dB | 14.4 mV | 2.408 to 2.480 GHz |

The end-code margin is the difference of the held levels of codes 7 and 8
with the tank tuned to code 0 or 15, the first comparison's tie rule.
Keeping the tone where it was keeps that margin, because the larger tank
impedance raises the drop at the peak code (about 430 mV at typical, against
360 mV before).

The built circuit, from the sign-off run of `bash .ci/run` on a fresh clone
of 6baafde (`whole` on the extracted core, with the offset row at 3.5 mV),
and its model parameters:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Q_T at the chosen code (model's fitted tank) | 7.1 | 6.9 | 8.0 | 7.9 |
| Chosen code | 6 | 2 | 12 | 12 |
| Step to the neighbouring codes' peaks, MHz | 39, 34 | 52, 40 | 30, 29 | 30, 28 |
| Detector slope at the calibration tone, mV/dB | 71.2 | 71.2 | 77.9 | 64.2 |
| A-B ripple at the hold instants, mV | 1.02 | 2.83 | 3.31 | 1.50 |
| Dead zone, dB | 0.092 | 0.117 | 0.113 | 0.109 |
| Latchable codes and their peaks, GHz | 6: 2.444 | 2: 2.420 | 12: 2.457, 13: 2.428 | 12: 2.461, 13: 2.433 |
| Gain at 2.44 GHz, dB | 21.12 | 20.63 | 21.93 | 21.47 |
| Gain peak at the chosen code, GHz | 2.444 | 2.420 | 2.456 | 2.462 |

The Q_T row is a design calculation on the committed model parameters (`make
model-parameters`), and the step row is from the `whole` runs before the
bank's pull-ups were widened (next entries), at about 0.4 dB more gain.

The model's calibrations over the spread (next entries) keep every peak
inside 2.404 to 2.478 GHz in the same sign-off run. Inside 2.41 to 2.47 GHz they cannot all be held
with the 4-bit step: at ss_hot's fast-passive end (Ld and cap_cmim at 0.90
to 1.00 of nominal) the best codes are 8 and 9, 39 MHz apart, code 9's tank
sits about 15 MHz above 2.44 GHz, and the lower code has less switch loss,
so the two are within 0.06 dB and a hold error of the
ripple's size keeps code 8 at 2.478 GHz. Rows model_peak_low and
model_peak_high stay in `signoff/pending` with their recorded attempts.

**The loaded Q's bound from the tie rule.** At a fixed drop at the peak code
the resonance's tails flatten as Q_T rises. Holding each corner's drop and
raising Q_T by taking loss off the tank, the design calculation on the built
circuit before the pull-ups were widened (Q_T 7.3 at ss_hot then) gives the
end-code margin at ss_hot, the corner with the least:

| Q_T at ss_hot | 7.3 (built) | 8.2 | 9.5 | 11.2 |
|---|---|---|---|---|
| Codes 7 and 8, peak at code 0 or 15, mV | 14.4 | 13.0 | 9.7 | 8.7 |

The rule asks for the offset row's 3-sigma bound and twice the residue with a
third to spare, 1.5 x (3.5 + 2 x 1) = 8.3 mV with the offset row at 3.5 mV
(below), which puts the bound near Q_T of 11.5 at ss_hot. Counting the A-B
ripple as well (up to 3.4 mV at ss_hot in `whole`) gives 13.4 mV and a bound
near Q_T of 8. The other corners have more margin (19.6 mV at tt, 27.4 mV
at ff_cold and 21.2 mV at ss_cold at the built Q). The model bench's
end-code calibrations at plus and minus 3 sigma with either sign of the
ripple as a hold error are the rule's proof, and lose 0.09 dB at most.

**The tank's loads.** Conductance on `out` at 2.44 GHz, each load taken off
in turn from an AC run of the core with its inductors at typical (design run
on the extracted core):

| Load | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| Ld's series loss, Q 10, as a parallel conductance | 6.73 mS | 6.73 mS | 6.73 mS |
| Mixer input pair | 0.04 mS | 0.04 mS | 0.04 mS |
| Detector | 0.11 mS | 0.11 mS | 0.11 mS |
| Core: M2 through the cascode, the bank's switches and pull-ups, wiring | 2.34 mS | 2.43 mS | 2.45 mS |

The inductor sets about three quarters of the loss, so Q_T sits near 7.5
for an inductor Q of 10. The bank adds 0.11 mS from code 0 to 15, which is
the lower codes' height advantage in the latchable-peak arithmetic.

**The hold chain at mid-rail at ss_cold.** The larger tank swing took `det`
down to 0.50 to 0.54 V at ss_cold's peak codes in the chain deck, where the
8/16 um gate has little overdrive at -40 C and 1.08 V. The chain read
12.2 ns at 0.6 V, slowing by 10.8 ns per volt toward lower levels, and the
model's holds missed the deck's by 1.15 mV (row model_hold, `signoff sim` of
`model`). The track switches are now 16/32 um, and the chain reads 9.7 ns at
ss_cold, flat in the level, with the model within 0.60 mV.

**One switch closed while the other opened.** The logic ends A's track on
the clock edge that starts B's, and `det`, which has almost no capacitance of
its own, jumps towards B's old level when B's gate opens. With A's gate still
closing, A kept part of that jump. In the chain deck at ff_cold with the
wider switches, A kept 2 to 5 mV above its average at every hold instant,
and the A-B ripple read 9.4 mV (6.0 mV at ss_cold). A test run with B's rise
0.5 ns later read 6.3 and 1.3 mV (design runs of the chain deck, schematic).
Each track switch now turns on through two slow inverters and a NAND gate
and turns off through the NAND gate at once. The model bench reads 3.10,
2.30, 6.99 and 1.08 mV at tt, ss_hot, ff_cold and ss_cold (`make
model-parameters`). The offset fell
with it: the 3-sigma tails of 16 samples are -2.33 to 2.61, -2.26 to 2.54,
-2.32 to 2.73 and -2.03 to 2.52 mV (`signoff sim` of `offsets`), against
-4.45 to 4.07 mV at worst before, so row offset now holds 3.5 mV, and the
dead zone and the model's 3-sigma cases take 3.5 mV. A capacitor on `det`
(0.18 and 0.38 pF) or a longer output resistor (2 and 3 kohm instead of 1)
cut the tone on `det` by up to 2.6 times but left the ripple at the hold
instants at 4.6 to 10.6 mV, and slowed the chain by up to 1.5 ns (design
runs of the chain deck at ff_cold and ss_cold). A slow gate edge (2 ns) read
1.5 mV, but it would let A keep part of the next code's level, which arrives
within a nanosecond of the same edge.

**Larger units left the bank's drains late.** With 190 fF units on the same
pull-ups, a drain was 15.05 mV from its final level 20 ns after a code change
at ss_hot, against row bank_settle's 10 mV (`signoff sim` of `bank`). The
pull-ups are now 1.5 times wider (0.75, 0.75, 1.5 and 3 um, about 1.3 kohm
for bit 3), which gives 0.77 mV there. The gain at ss_hot fell from 21.04 to
20.63 dB (`signoff sim` of `whole`).

**The strobe's kick read as ripple.** `whole` first read each hold 2 ns
after its instant, as the chain deck did. The first strobe rises on B's hold
instant and kicks both holds by 9 to 13 mV within those 2 ns, so B's reading
carried the kick and A's, a step earlier, did not, and the ripple read 20.4,
14.2 and 12.4 mV at tt, ss_hot and ss_cold (`signoff sim` of `whole` on the
margins' circuit). The comparator rejects a kick common to both holds. Both
benches now read each hold half a nanosecond after its instant, once its
switch has opened, which at typical comes before the kick reaches B.

**The model's spread moved the tank alone.** The model's calibrations ran
the inductance and the tank's MIM capacitance at 0.9, 1.0 and 1.1 of the
corner's own passives, so they reached 0.81 to 1.21 of nominal and left the
input network fixed. The grid is now 0.90 to 1.10 of nominal in steps of
0.05 for both, from each corner's lspread and its MIM area capacitance, which
the bench measures. The input stage's resonance, Q and transconductance and
the calibration tone follow cap_cmim linearly from the bench's two core runs,
and each grid point runs at the sample's offset and at plus and minus 3 sigma
with either sign of the chain deck's A-B ripple as a hold error (141
calibrations, about 20 s a run). The bench prints the run behind each
extreme. `make calibration-record` keeps the runs inside the specification's
spread apart from those beyond it.

**A schematic shift row lost to a near tie.** With the tank at Q_T near 7.5,
the cold corners put codes 12 and 13 within 0.02 dB, and the schematic's
devices with the extracted wiring, whose tank sits a few MHz above the
extracted fingers', keep code 13 where the fingers keep 12, so row
match_shift_schematic reads -22 MHz at both cold corners (it read 8 MHz
there before). Moving the tank up with Cf at 41.1 and 41.3 um instead of
41.5 um brought the cold corners to 6 MHz but put tt's two descriptions on
either side of a near tie instead (-24 MHz), in `signoff sim` of `match` at
the four corners. With steps of 28 to 52 MHz some corner keeps a near tie,
so Cf stays at 41.5 um and the row is pending with its three attempts, like
match_shift_rf. Rows match_peak_schematic and match_s11_schematic hold what
the product needs of that description.

**A calibration kept a code outside the dead zone (Cf at 41.1 um, not
kept).** In the `whole` run at ff_cold of the 41.1 um attempt the search kept
code 12, 0.13 dB below code 13, while the dead zone from the offset row, the
settle row and the ripple was 0.10 dB and took in code 13 alone. At ss_cold
it kept code 12, 0.11 dB below, against 0.11 dB. The cause is not traced. The
built circuit keeps the best code at every corner in the sign-off run
(row cal_loss, 0.00 dB), and the model's calibrations over the spread lose
0.09 dB at most.

## Kit and tools, third round

**Recorded attempts typed into the row.** The first out_of_reach records of
model_peak_low, model_peak_high and match_shift_rf were sentences in the
configuration, and the sign-off read each entry as a file that did not
exist, so those rows ended in errors rather than open (clean-clone run of
6baafde). Each attempt is now a short file under `doc/attempts/`, named by
row and number, which the rows list.

**The datasheet target stopped at a missed row.** `make datasheet` runs
`whole` and `model` through `signoff sim`, which ends non-zero when a row is
missed, so with model_peak_low pending the plots were never drawn. Those two
runs may now fail, because the plotting script refuses a missing run file
itself. gnuplot was not installed on this machine and was installed from
Debian's packages.

**CI at the 30-minute line.** Four clean-clone runs of this circuit took
1472, 1480, 1680 and 1803 s, the last 3 s over the 30 minutes that CI aims
at. Between the first and the last, every bench's run grew by 20 to 30 %
(bank 0.85 to 1.09 minutes, offsets 0.69 to 0.88) with no change to its
deck, so the machine's own speed moved, and the circuit alone leaves little
margin. The faults run after the benches and take 350 to 440 s, most of it
the model bench rerun at the four corners under the load-inductor fault,
and the offset bench takes 44 to 57 CPU-minutes. Neither is changed yet, and
ci_time stands in `signoff/pending`.

## Ranking by the calibration tone

These were met while holding every code that the search can keep inside
2.40 to 2.48 GHz, ranked as the search ranks them. Design runs here are AC
runs of the extracted core with Lg, Ls, Ld, the RF pad, the detector and the
mixer pair, at the corner's process, supply and temperature, with the
on-chip inductors and every cap_cmim scaled about nominal.

**The search ranks codes by the tone at `out`, and the rows ranked them by
gain.** The search keeps the code whose detector level under the calibration
tone is lowest, while rows latch_peak_low and latch_peak_high took the codes
within the dead zone of the best gain from the RF pin. The bank is a one-port
on `out`, so a source anywhere on the input side ranks the codes as the
tank's own impedance does: a test current into `out` gave the same
differences between codes as the tone from `cal_in`. The gain from the pin
is that transfer divided by the pin's own voltage, which moves with the code
because `out` reaches the gate back through the cascode and the layout's
coupling capacitances. With a test current into `out` at ss_cold, v(gate) is
0.93 % of v(out), a third of it through the extracted couplings, and the
input's resistance goes from 29.7 to 31.7 ohm from code 6 to code 9 (Lg at
5.4 nH, the inductors at 1.05 and cap_cmim at 0.90 of nominal). The
tone therefore favours the higher code of a pair by 0.1 to 0.15 dB against
the gain. At ss_hot with the on-chip inductors at 1.03 of nominal, codes 3
and 4 give tones 0.02 dB apart, code 4 the larger, and code 4 peaks at
2.39875 GHz although code 3 has 0.15 dB more gain (`signoff sim` of `whole`
on 629c8dd, extracted). `whole` now prints the codes within the dead zone of
the most tone and their peaks (rows search_peak_low, search_peak_high and
the two crossing rows at ss_hot), and `make peak-spread` does the same over
the whole spread.
On this circuit `make peak-spread` keeps a code that peaks below 2.40 GHz at
284 of its 6,724 points (tt 62, ss_hot 55, ff_cold 167, ss_cold none), every
one with cap_cmim at 0.96 of nominal or more, down to 2.385 GHz at ff_cold
(`doc/peak_spread.md`).

**Where the kept codes' peaks come from.** A code step moves the tank's
susceptance by about a quarter of its conductance (2.1 mS against 9.0 mS on
`out` at ss_cold with the inductors at 1.03 of nominal, of which 6.6 mS is
Ld's own loss and 0.68 mS the pull-ups of the off bits), so neighbouring codes differ by only 0.05 to 0.3 dB at
2.44 GHz, and a dead zone of 0.1 dB keeps tanks up to about two thirds of a
step from 2.44 GHz on either side. The input network's tilt then moves each
peak by up to about 15 MHz, in a direction that follows cap_cmim, because
Cex and Cdc are cap_cmim: over the spread about nominal the kept codes' peaks
sit about 20 MHz lower with cap_cmim at 1.10 than at 0.90. The kept codes
therefore span 67 to 77 MHz at each corner, and the corners' spans sit up
to 12 MHz apart, so the levers of the input network and the tank's centring leave
little or no margin in the 80 MHz band. Three attempts are recorded with the
crossing row (design runs in steps of 0.01): Lg at 5.4 nH (kept peaks 2.397
to 2.482 GHz), the bank's range cut to what the spread needs with Lg at
5.37 nH (2.4005 to 2.4800 GHz), and the same drawn with each bit's step
equalised (2.4003 to 2.4792 GHz). The last met every `whole` row and the
crossing rows on transistors, but the model's calibrations then peaked at up
to 2.486 GHz against the listed 2.478 GHz of row model_peak_high, and row
match_shift_rf moved out of its limit at the cold corners where it held, so
it was left out. Two more changes did not narrow the kept peaks: Ls for 36
and 40 ohm of input resistance (1 to 2 dB less gain) and Cdc at 4.5 and
6 pF with Lg re-centred (0.7 to 1.3 MHz narrower). What would narrow them
lies outside those levers: a smaller dead zone (offset, residue, A-B ripple
or a steeper detector) or a higher loaded Q.

**The bank's steps are uneven at its carries.** At ss_cold each code step
adds 1.9 to 2.4 mS of susceptance on `out`, but the step from code 7 to 8
adds 2.55 mS (design run with the inductors at 1.03 of nominal and the
corner's cap_cmim). Each bit's drain carries its
own capacitance in series with its units (44 fF for bit 0's one unit, 204 fF
for bit 3's eight), so bit 0's unit switches 7 % less capacitance than the
others. Units of 11.42 um for bit 0 and 11.12 um for bit 3 took the carries'
excess away (1.99 to 2.30 mS at ss_cold, and as even at ss_hot and ff_cold,
design runs). The bank keeps its equal units, because the trims went with
attempt 3 above.

**The calibration transient ranked neighbouring codes half a step off.** In
the `whole` runs of attempt 3 the search kept code 5 at typical with 0.17 dB
of loss and a peak at 2.476 GHz, and codes 12 at the cold corners, although
AC put code 6 0.28 dB above code 5 under the tone. The tone at `out` for a
0.05 V tone with the code held, code 6 over code 5, was 1.0174 with gear at
a fortieth of the carrier period, 1.0327 at a sixtieth, 1.0379 at an
eightieth and 1.0403 at a hundredth, against 1.0325 in AC (transient and AC
design runs of attempt 3's core at typical). Gear's error at 40 points a period shifts the tank's response by
about half a code. The calibration transient now steps at an eightieth of
the period, and attempt 3 then kept the best code at every corner. The
built circuit keeps the same codes with the finer step. This is also the
likely cause of the 41.1 um attempt that kept a code outside the dead zone
(above), which was not run again. A `whole` run now takes 12.2 to 14.2
minutes with eight runs at once, against 6.1 (sign-off runs of 4e027ee and
0294284).

## Kit and tools, fourth round

**ngspice's notes inside a sweep line.** CI on ec333a7 failed on another
machine (exit 2 after 1353 s): the match test refused the tuned stand-in's
log at spread 0.9, where a line read `12 -5.98Note: Starting dynamic gmin
stepping`. ngspice writes its notes to stderr at once
and the deck's lines to stdout in buffered blocks, so with both in one file
a note lands wherever a block ends; here it never split a line that a bench
reads. Benches (`whole::run`) and the test runner now keep the two streams
in separate files and read the deck's lines from stdout. The clean-clone run
of 0be01e0 then passed its tests (630 of 630).

**Row order does not set when a run starts.** Moving the crossing rows first
among the project's own did not start their `whole` run beside the four
corners': in the clean-clone run of 0be01e0 it started 8.5 minutes after
theirs began, as the last of that bench's runs, and ended the rows at 1330 s.

**The IP3 deck read a floor.** With the cubic stand-ins given the tank's
1.2 V on `out`, the deck read them 0.1 dB off at -40 dBm at reltol 1e-4
(the tests' stand-in runs; 0.014 dB at 1e-5, 0.001 dB at 1e-6): ngspice
takes a node's tolerance relative to its value, here 120 uV on `out`,
against products of 0.3 mV on the stand-in and microvolts in the circuit.
At reltol 1e-6 the clean-clone CI run of 01e776b read -10.45, -4.58 and
+3.30 dBm at -40, -35 and -30 dBm a tone on the extracted core at typical,
a product slope of 0.22 dB per dB: the truncation-error control, whose
tolerance also scales with reltol, cut the 10 ps step to about 3 ps,
unevenly (46,858 to 53,850 points in 150 ns), the sums leaked the tones into
the product bins (28 to 39 uV at every level), and the run took close to
its 30-minute time-out. With trtol 1e4 the steps stay at an even 10 ps
(15,008 points), and the deck refuses a run of more than 15,100 points. The
clean-clone CI run of e3f1fd2 read -0.76, -0.41 and +0.26 dBm, slope 2.78
dB per dB, in 5.1 minutes; a `signoff sim` of the same deck at even 5 ps
steps read each intercept 0.12 dB higher.
