Design review
=============

The plan was reviewed once before design work, by reading and hand calculation
against the specification, the architecture and the locked limits. A second set
of cases came later from reading the plan. The table keeps each failing case,
its severity, what was done about it, and the test or run that covers it.
Rows still missed stand in ``signoff/pending`` with their best figures, and
the README gives the sign-off run behind each figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The bias fed ``rf_g`` and the RF port's 50 ohm held it at 0 V through
       Lg, so M1 was off and every RF row failed.
     - serious
     - On-chip DC block Cdc (cap_cmim, 3.0 pF) between ``rf_g`` and the gate.
       The bias feed and the calibration coupling land on the gate side.
       ``enable`` comes 0.37 us after the supply, about five R_B Cdc time
       constants. The gate-side plate and wiring add about 60 fF on the
       extracted core, so Lg went from 10 to 8.7 nH.
     - ``whole`` prints ``core_pre_ma``, the core current before enable, and
       rows main_tt and s11 on the extracted core.
   * - DR-2
     - The detector output falls as the RF level rises, but the search kept the
       code with the higher held voltage and climbed away from the peak.
     - serious
     - ``peak_search`` keeps the code whose held voltage is lower, with the
       comparator's order and swap stated in the RTL.
     - Row cal_loss at every corner. The Icarus test of ``peak_search`` runs
       every peak position from 0 to 15, and row logic_bench runs the logic
       bench around the model.
   * - DR-3
     - The tie rule of the plan sat above the largest difference that adjacent
       codes give, so a tie near a steep slope stopped the search 0.56 dB off.
     - serious
     - Replaced by the rule of R3-4: a 3-sigma offset below 0.02 Vpk at every
       corner.
     - Rows offset and cal_swing at every corner, detector_swing, and
       model_cal_loss.
   * - DR-4
     - With the peak at an end code at ss_hot, the first comparison (codes 7
       and 8) falls in the resonance's tail and can tie, costing up to 5.9 dB.
     - serious
     - The swing budget of DR-3 is sized on this case. Our tank's Q is about
       5 (design run of the tank alone), at the low end of the plan's 5 to 9,
       and the sign-off run's code sweep at ss_hot gives 0.070 Vpk between
       codes 7 and 8 (see case R2-1).
     - Rows model_cal_loss_corners (ss_hot among the corners) and
       logic_bench (end codes with ss_hot parameters), and ``make crossings``
       (``doc/crossings.md``).
   * - DR-5
     - An S-parameter port's z0 loads its node in every analysis, so gain read
       on the port copy was about 6 dB low and DC flowed through Ld.
     - serious
     - Gain and noise on a copy with only the mixer pair on ``out`` and a 290 K
       source resistor; S-parameters on a second copy with the output port
       DC-blocked.
     - ``tests/whole_test.tcl`` runs ``whole_ac.sp`` on a passive stand-in with
       hand-computed gain, peak, S11, K, Delta and noise figure, and checks
       that garbled or missing results and a missing netlist fail.
   * - DR-6
     - The extracted core would never be simulated if lna, bias and bank were
       listed as cells.
     - serious
     - The configuration lists ``lna_core``, ``detector``, ``sampler`` and
       ``comparator``. ``lna_core`` gets its layout key when drawn.
     - ``lna_core`` has its layout key in ``signoff/naptune.toml``, so every
       ``whole`` figure comes from the extracted core, and the README's results
       table says so for each figure.
   * - DR-7
     - The bias feed resistor's noise was left out of the budget.
     - minor
     - R_B is a 24.5 kohm rhigh. A .noise check showed that the kit's rhigh
       makes thermal noise.
     - Rows nf and nf_stretch.
   * - DR-8
     - Two copies in one transient cost 5 to 12 minutes a corner.
     - minor
     - One copy in the transient, the AC work in a second deck, and a
       maximum step of an eightieth of the carrier period.
     - Run times of ``whole`` in the README.
   * - DR-9
     - One supply for every copy and the mixer read 12.7 mW.
     - minor
     - The transient copy has its own supply and the mixer pair another.
     - Row power.
   * - DR-10
     - nMOS sampler switches cannot pass a detector level near vdd at 1.08 V
       and -40 C.
     - minor
     - Transmission gates.
     - Rows cal_time and cal_loss at ss_cold.
   * - DR-11
     - Charge sharing at the swap left 84 to 90 % of the difference.
     - minor
     - Hold capacitors of 1.0 pF with a break-before-make swap, 18 times the
       comparator's 56 fF since its input pair doubled for offset. They keep
       86 %, not 95 %, because larger holds slowed the detector past three
       cycles (see the design notes).
     - ``benches/offsets.sp`` prints ``hold_keep_pct``. Row offset holds the
       3-sigma offset of both orders to 5.0 mV over 16 samples at every corner.
   * - DR-12
     - The tuning range had no code to spare at ss_hot and ff_cold.
     - minor
     - Wider bank: 15 units of 152 fF on a fixed capacitor, recentred for the
       extracted core (see R3-5).
     - Rows gain and cal_loss at ss_hot and ff_cold, and rows code0_resonance
       and code15_resonance.
   * - R2-1
     - The 0.04 Vpk rule lets the first comparison tie far from the peak when
       the loaded Q is 9: codes 7 and 8 differ by only 0.033 Vpk, 90 % of it
       after the swap.
     - serious
     - Held for the plan. Our tank's Q is about 5 (design run of the tank
       alone). The code sweep of
       ``whole`` at ss_hot (schematic, sign-off run) puts codes 7 and 8 at 4.6
       and 5.6 dB below the peak, which is 0.070 Vpk apart in a square-law
       detector. The model's calibrations and the logic bench run the peak
       at the end codes with offsets of plus and minus 5 mV, the offset row's
       bound, which is above every corner's 3 sigma.
     - Rows model_cal_loss (8 samples at typical), model_cal_loss_corners
       (every corner, ss_hot among them) and logic_bench (ss_hot parameters
       at the end codes).
   * - R2-2
     - Nothing checked that the gain peak lands inside 2.40 to 2.48 GHz. A tie
       near the peak can leave it at 2.49 GHz while the loss at 2.44 GHz is
       only 0.17 dB.
     - serious
     - ``whole`` sweeps frequency at the chosen code and prints ``peak_ghz``,
       held to 2.40 to 2.48 GHz by the project's own row peak_band. The model
       prints the lowest and highest gain peak of its calibrations over the
       tank spread and the end-code cases wherever some code can reach the
       band.
     - Row peak_band at every corner, and rows model_peak_low and
       model_peak_high at every corner.
   * - R3-1
     - An off switch's drain recharged through 50 kohm, 61 ns for bit 3
       against a 60 ns track window, so a code's level was read on a moving
       tank.
     - serious
     - pMOS pull-ups driven by the code bit, about 2 kohm for bit 3 and
       scaled with the bit. Stronger ones cost up to 3.5 dB of gain (see the
       design notes).
     - Bench ``bank`` and row bank_settle at every corner: every drain within
       10 mV of its final level 20 ns after each code change.
   * - R3-2
     - ``tran_gain_db`` sat 0.6 dB under ``gain_db``, with its window inside
       the bank's recharge.
     - minor
     - The window starts 60 ns after ``done``. The rest was traced to gear
       integration (0.16 dB), the logic's buffers on the code lines
       (0.15 dB, now in the AC decks too) and the transient supply's 0.1 ohm
       in the tank's return loop (0.30 dB).
     - The design notes, and rows main and main_tt.
   * - R3-3
     - The detector and offset decks named the kit by an absolute path.
     - minor
     - Every plain deck has the stand-alone set-up of the ``whole`` decks, and
       ``benches/run_deck.tcl`` runs one by hand under any ``PDK_ROOT``.
     - Running ``tclsh benches/run_deck.tcl benches/bank.sp`` by hand.
   * - R3-4
     - The tie budget used the detector bench's swing, which the calibration
       tone never delivers.
     - serious
     - ``whole`` prints the drop of ``det`` at the peak code with the real
       tone (``cal_swing_mv``). The coupling capacitor grew from 5 to 6.5 um
       a side, the detector load from 12 to 15.5 kohm and the comparator's
       input pair from 16/1 to 32/1 um. The rule is one pair of rows: Vpk of
       250 mV or more and a 3-sigma offset within 5.0 mV either way, so the
       offset stays below 0.02 Vpk at every corner.
     - Rows cal_swing and offset (16 samples) at every corner.
   * - R3-5
     - Extraction adds capacitance on ``out`` and on the bank's nets, and
       ss_hot already chose code 1.
     - serious
     - The fixed capacitor went from 37.9 to 36.0 um a side once the
       extracted wiring was known (134 fF on ``out``, 43 to 197 fF on the bit
       drains, from ``signoff extract signoff/lna_core.toml lna_core``).
     - Rows code0_resonance and code15_resonance at every corner on the
       extracted core.
   * - R3-6
     - CI never runs the case that sets the tie rule: the peak at an end code,
       or half a code outside it, with offsets of plus and minus 3 sigma at
       the corner with the least swing.
     - serious
     - The model bench solves its fitted tank for the inductance that puts
       the resonance at the tone at code 0, at code 15 and half a code outside
       each, and runs those four calibrations at plus and minus 5 mV at every
       corner, within the same worst as the tank spread. ss_cold has the least
       swing.
     - Rows model_cal_loss and model_cal_time (8 samples at typical),
       model_cal_loss_corners and model_cal_time_corners (every corner), and
       logic_bench. ``make calibration-record`` runs every quarter code.
   * - R3-7
     - The swapped strobe keeps 91 %, not 95 %, of the held difference.
     - minor
     - The tie rule uses the measured share, 86 % since the comparator's input
       pair doubled.
     - ``offsets`` prints ``hold_keep_pct``, and row offset.
   * - R3-8
     - Once drawn, CI prints the stretch rows on the extracted core, while the
       specification states them on the schematic.
     - minor
     - ``make iip3`` and ``make nf-schematic`` run with ``--schematic``, and
       the README gives both figures.
     - ``make iip3`` and ``make nf-schematic``.
   * - R3-9
     - The 48th and 49th harmonics of the 50 MHz clock fall at 2.40 and
       2.45 GHz, and the clock runs on after ``done``.
     - minor
     - ``peak_search`` gates its own clock through sg13g2_lgcp_1 with
       ``done``, and reset starts it again. The cell goes through synthesis
       and the flow as the kit's cell, and its enable is timed.
     - ``whole`` counts the gated clock's edges after ``done`` (checked
       against the pin's running clock) and the project's own row clock_gate
       holds the count to zero at every corner. The logic bench checks the
       stop and the restart.
   * - R3-10
     - The calibration tone leaves through the RF pin during calibration.
     - minor
     - None in the circuit. ``whole`` prints the tone at the pin
       (``cal_pin_mv``), and the datasheet states it at every corner: 13.9 to
       17.6 mV peak, -27.2 to -25.1 dBm into 50 ohm, in the sign-off run of
       f16306f on the extracted core.
     - ``whole`` at every corner, and the datasheet's section on the
       calibration tone.
   * - M-1
     - The whole circuit's AC deck read 0.25 dB high at typical: its
       S-parameter copy shared the gain copy's code buffers, and the gain
       copy's calibration input had no 50 ohm source.
     - minor
     - Copy B has its own buffers and copy A's calibration input its 50 ohm.
       The AC gain at typical fell from 24.5 to 24.16 dB and the noise figure
       rose from 1.05 to 1.13 dB (extracted).
     - Row model_agree, which compares the core bench with this deck, and
       rows gain and nf.
   * - M-2
     - A model with one transconductance for every code read 0.87 dB low at
       code 0 at ss_hot, because the cascode feeds ``out`` back to the input.
     - serious
     - The model carries a feedback admittance, gm Z / (1 - F Z), fitted over
       the 16 codes. The worst error is 0.15 dB.
     - Row model_agree at every corner, and the fit's tests in
       ``tests/model_test.tcl``.
   * - M-3
     - The detector dips by about 0.5 V when the bank code changes, and is
       still recovering at the end of the first track window. The model's
       first-order detector leaves this out.
     - minor
     - The model's holds follow the hold chain as built, fitted from the
       chain deck at each corner (see R5-4), so the residue of every step
       follows its size.
     - Rows settle, model_hold, cal_loss and main at every corner, and the
       model's calibration rows.
   * - R4-1
     - The match and the gain peak rested on one description of the devices.
       The extracted fingers in the kit's RF model peaked at 2.484 to
       2.504 GHz, out of the band at every corner, and the schematic's
       50-finger M1 in the RF model carried 40 ohm of gate resistance and
       lost 4 dB.
     - serious
     - Bench ``match`` builds descriptions (b), (c) and (d) from the extracted
       core and the schematics. A gate-source capacitor Cex (14 um) lowers the
       input network's Q, M1 is written as its two drawn halves, and the
       input is re-centred with the pad (Lg 5.6 nH, Ls 0.8 nH). The shift of
       (c) from (a) stays above 20 MHz at ss_hot and ss_cold, where a code
       step is 30 to 50 MHz and the tank of (c) itself sits 15 to 28 MHz
       higher. That row is pending with its attempts in the design notes.
     - Rows match_s11_*, match_peak_*, match_gain_*, match_nf_* and
       match_shift_* at every corner.
   * - R4-2
     - Held levels were read before the detector had settled, and the tie
       rule counted the offset only.
     - serious
     - Bench ``settle`` prints the signed residue of each kind of code change.
       Its cause is mostly the holds' history through the transmission gate,
       not the code lines' kick. Both holds now follow the first code through
       the settling wait (no cycle added), which took the first pair from
       -14 to -101 mV down to 3.4 mV or less. The later steps still leave up
       to 27 mV at ss_hot, which R5-2 mends at the hold chain.
     - Row settle at every corner, and the model's calibrations
       (model_cal_loss_corners with the end-code cases).
   * - R4-3
     - The gain peak landed 14 to 44 MHz inside the band, on the edge in the
       model's record.
     - serious
     - Lg and the fixed tank capacitor were set so that the peak of the
       chosen code lies within 2.41 to 2.47 GHz. The window left is about as
       wide as a code step at ss_hot plus the corners' spread of the
       response's tilt (design notes).
     - Row peak_band (2.41 to 2.47 GHz) at every corner, rows
       model_peak_low and model_peak_high tightened to the same window, and
       ``make calibration-record``.
   * - R4-4
     - Stability was shown at the chosen code only.
     - minor
     - ``whole_ac.sp`` sweeps 0.5 to 8 GHz at code 0, the chosen code and
       code 15, and ``k_min`` and ``delta_max`` are the worst of the three.
     - Rows k and delta, and the passive stand-in test with its worst at the
       end codes.
   * - R4-5
     - The README's offset row showed the two 3-sigma tails as mean and
       3 sigma.
     - minor
     - Named as the low and high 3-sigma tails.
     - The README.
   * - R4-6
     - The area was the core's bounding box alone, and the crossings record
       was old.
     - minor
     - The datasheet gives an area for every block, drawn or estimated, and
       the logic's die. ``make crossings`` runs the settle bench too.
     - The datasheet, and ``doc/crossings.md``.
   * - R4-7
     - The AC deck's code loop kept every plot, about 5 GB a corner.
     - minor
     - Every loop destroys its plots once its figures are read. A design run
       of ``whole_ac.sp`` fell from 0.83 to 0.23 GB.
     - CI with every bench at four corners at once.
   * - R4-8
     - The input IP3 was read at one tone level, 3.5 dB above the worst.
     - minor
     - ``iip3`` picks its own best code and runs -40, -35 and -30 dBm a tone,
       prints the slope of the third-order products and reports the worst
       intercept.
     - Row iip3, and the cubic stand-ins in ``tests/whole_test.tcl``.
   * - P4-1
     - Waiting out the residue would take the search past 1.2 us.
     - serious
     - No cycle was added. The search stays at 49 cycles.
     - Rows cal_time and settle.
   * - P4-2
     - The tie rule was built on old figures and left the residue out.
     - serious
     - The model's holds follow the fitted hold chain (R5-4), and its
       end-code calibrations at plus and minus 3 sigma judge the rule.
     - Rows model_cal_loss_corners, model_cal_time_corners and model_hold,
       and the chain tests in ``tests/model_test.tcl``.
   * - P4-3
     - Centring alone could not put (a) and (c) in their windows together.
     - serious
     - Cex makes the peak depend less on M1's description, and (c) also runs
       at inductors of 0.9 and 1.1 times.
     - Rows match_peak_rf and match_shift_rf.
   * - P4-5
     - No time budget for the new benches.
     - serious
     - The README gives each bench's minutes a corner and the CI time.
     - The README.
   * - RF pad
     - The RF pad and its ESD diodes were left out of the input network.
     - serious
     - ``spice/rf_pad.spice`` puts the kit's diodevss_2kv and diodevdd_2kv and
       a 31 fF pad capacitance on ``rf_g``, and the input network is centred
       with them in place, matched to about 30 ohm.
     - Every row of ``whole`` and ``match``, and the datasheet's figures for
       the pad's cost.
   * - R5-2, P5-4
     - The held level followed ``det`` through about 15.5 kohm and a
       transmission gate with little overdrive into 1 pF, 17 ns at tt and
       31 ns at ss_hot against a 60 ns track window, so ``settle`` read up to
       27 mV.
     - serious
     - Mended at the source. The detector has twice the device (32/0.13 um)
       on half the load (about 7.75 kohm), a bias at about twice the current,
       and its 0.22 pF filter behind a 1 kohm resistor to ``det``. The track
       switches are eight times wider (8/16 um) and the holds 0.6 pF. The
       chain settles in 7 to 10.5 ns at the corners in a short deck of the
       detector and sampler. The costs were run with it: the detector draws
       up to 193 uA (ff_cold), the hold keeps 76 to 80 % of the difference
       at the swap instead of 84 to 87 %, and the A-B ripple at the hold
       instants is up to 5.8 mV (ff_cold, chain deck). The higher-Q tank
       later took ``det`` to 0.50 V at ss_cold, where the gate read 12 ns, so
       the track switches went to 16/32 um (9.7 ns at ss_cold), and each now
       turns on only after the other has opened (design notes, section Peak
       placement).
     - Row settle at every corner (0.05 to 0.40 mV), rows offset,
       detector_swing, detector_swing_hot, detector_settle and cal_swing,
       and every row of ``whole``.
   * - R5-3, P5-5
     - A clean clone took 56 min 50 s here and more than two hours on
       another machine, where ``whole`` at ff_cold and a model sample ran
       past their time-outs.
     - serious
     - The transient benches join the extracted core's parallel fingers with
       m and the mean junction areas, the same circuit in the kit's model
       (``whole`` 13.0 to 4.9 minutes at tt, ``settle`` about 8 to 4.0, same
       figures). The model bench no longer runs ``settle`` or the detector
       bench, and takes the hold chain from a short deck. The tests and both
       sign-offs run side by side. The AC decks set the code with alter and
       start each operating point at gmin stepping; the offset bench's two
       searches share their runs, at ngspice's default reltol and without
       their two sign runs; the bank bench steps at up to 0.5 ns where no
       tone runs; the model works out its tone level only when an input
       changes; and the load-inductor fault aims at row
       model_agree_spread, one corner, so it reruns one model run, not four.
     - The clean-clone run of 0294284 with an empty HOME: 774 s (684 s of
       benches, 84 s of faults, about 91 CPU-minutes), against 2226 s for
       2b58e27 on a slower day; the README gives each bench's measured
       minutes beside its line. The joined-finger tests in
       ``tests/match_test.tcl``.
   * - R5-4
     - The model added one fixed residue per kind of code change, right only
       for the step it was measured on.
     - serious
     - The model's holds follow one pole whose time constant is a line in
       the held level, with a pole of its own for the settling wait, fitted
       once from ``benches/chain.sp`` (the detector and sampler alone, a
       tone stepped through one search's code levels at the logic's timing).
       The same deck gives the A-B ripple at the hold instants.
     - Row model_hold at every corner (0.16 to 0.31 mV), and
       ``tests/chain_test.tcl`` and ``tests/model_test.tcl``.
   * - R5-1, P5-1, P5-2, P5-3
     - A code the search can latch put the peak out of band inside the
       specification's spread (10 of 300 model calibrations), and the tie
       rule at a higher loaded Q was not bounded.
     - serious
     - The tank went to Q_T of 6.9 to 8.0 at a lower impedance (no damping
       resistor, Ld 0.96 nH, Cf and the units scaled up, Lg 5.7 nH), the
       sampler's switches turn on only once the other has opened, which cut
       the A-B error and the offset, and row offset holds 3.5 mV. ``whole``
       prints the detector's slope, the A-B ripple, the dead zone and the
       peak of every latchable code. The tie rule's bound on Q_T (about 11.5
       at ss_hot, 8 with the ripple counted) and the tank's load budget are
       in the design notes. Inside 2.41 to 2.47 GHz the 4-bit step cannot
       hold every model calibration at ss_hot's fast-passive end (2.478 GHz),
       so model_peak_low and model_peak_high stay pending with their
       attempts.
     - Rows latch_peak_low and latch_peak_high at every corner, rows
       peak_band, offset, model_cal_loss_corners and the model's end-code
       cases, and ``tests/whole_test.tcl``.
   * - R5-5
     - match_shift_rf compares each description at its own code, so it
       carries the bank's quantisation.
     - minor
     - The row keeps its analysis and six recorded attempts as its
       out_of_reach record, and stays pending. Each description's S11 and
       peak are held by rows of their own.
     - Rows match_s11_rf, match_peak_rf and the pending match_shift_rf.
   * - R5-6
     - The model's spread moved the tank's cap_cmim alone and was taken
       about the corner's own passives.
     - minor
     - The grid is 0.90 to 1.10 of nominal in steps of 0.05, cap_cmim moves
       the input stage and the tone as well as the tank, and each point runs
       at the sample's offset and at plus and minus 3 sigma with either sign
       of the A-B ripple. ``make calibration-record`` reports the runs inside
       the spread and beyond it apart and names each miss.
     - Rows model_cal_loss_corners, model_cal_time_corners, model_peak_low
       and model_peak_high, ``tests/model_test.tcl`` and the calibration
       record.
   * - M-4
     - ``whole`` read hold B 2 ns after its instant, inside the first
       strobe's kick on both holds, so the A-B ripple read 12 to 20 mV.
     - minor
     - Both the chain deck and ``whole`` read each hold half a nanosecond
       after its instant.
     - ``tests/whole_test.tcl`` and rows latch_peak_low and
       latch_peak_high.
   * - M-5
     - The logic ends one track on the edge that starts the other, and a
       switch that closed while the other was opening pulled ``det`` onto
       the held level (A-B error up to 9.4 mV at ff_cold).
     - serious
     - Break before make in the sampler: a track switch turns on through two
       slow inverters and turns off at once.
     - Rows offset and model_hold, and the model bench's ripple figure.
   * - M-6
     - With the fixed tank capacitor at 41.1 um (an attempt, not kept) the
       calibration at ff_cold kept a code 0.13 dB below the best, outside
       the dead zone of 0.10 dB that ``whole`` computed.
     - minor
     - Likely the transient's gear step of a fortieth of the carrier
       period, which moves the tank by half a code. It is now an eightieth.
     - Row cal_loss at every corner, and rows latch_peak_low and
       latch_peak_high.
   * - M-7
     - ss_hot, inductors 1.03 of nominal: the search, ranking by the tone at
       out, can keep code 4, peaking at 2.399 GHz.
     - minor
     - Three attempts recorded, none kept.
     - Rows search_peak_low_crossing and search_peak_high_crossing, make
       peak-spread.
   * - M-8
     - On another machine the match test failed: ngspice's unbuffered gmin
       notes on stderr landed inside a buffered sweep line of the same log.
     - minor
     - Benches and the test runner keep ngspice's stdout and stderr in
       separate files and read the deck's lines from stdout.
     - ``tests/match_test.tcl`` and every bench run through ``whole::run``.
   * - M-9
     - The IP3 deck read its floor, -6.16 dBm: its sums leaked the 1.2 V at
       ``out`` into the product bins; reltol 1e-4 erred as much.
     - minor
     - Mean removed; reltol 1e-6; even steps (trtol 1e4).
     - ``tests/whole_test.tcl`` (tolerance, even steps), row iip3.
