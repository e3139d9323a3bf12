.. ==============================================================================
.. design_review.rst     Faults found in the plan and their cover
.. ==============================================================================

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults that they could show. The table
below keeps each finding with its failing case, its severity, the fix made in the plan, and
the test or run that covers it in this project. A cover marked open is not met yet and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first loop sizing (200 uA, 21 kohm, 20 pF, 0.8 pF, 40 MHz/V at the tank)
       gives 2.30 MHz and 1.37 dB, because bandwidth is about 1.4 times the crossover
       with C2 and peaking follows fc/fz.
     - blocker
     - 200 uA, 19.5 kohm, 32 pF and 0.64 pF, which give 2.0 MHz, 1.0 dB and 74 degrees,
       and hold 1.5 to 2.5 MHz within 1.25 dB for loop gain +-25 %.
     - Rows bandwidth and peaking, bench blocks, met at every corner. The filter was later
       resized for the varactor's capacitance on vctrl (section 6 of the datasheet).
   * - 2
     - Kvco budgeted over 3:1 while one fixed Icp R can hold +-30 % of bandwidth over
       only about 1.6:1.
     - blocker
     - Kvco at lock budgeted as one value, 40 MHz/V at the tank +-15 %.
     - The tank bench prints Kvco over the lock window at each corner, 38.8 to 44.6 MHz/V.
       Rows bandwidth and peaking, met.
   * - 3
     - Icp from a beta multiplier scales as 1/(mu R^2), so Icp R1 is 1.39 times nominal
       at ss_hot and 0.75 at ff_cold.
     - major
     - Icp is a voltage across a res_high_po matched to R1.
     - Bench blocks at ss_hot and ff_cold, rows bandwidth and peaking, met.
   * - 4
     - The capacitance already on vctrl (about 0.4 pF) adds to C2 and raises peaking to
       1.49 dB.
     - major
     - C2 = 0.64 pF counts every capacitance on vctrl. The I-MOS varactor alone puts
       1.8 to 4.4 pF there, so C1 was raised to 64 pF (second review, case A).
     - Bench blocks, by an AC run of vctrl from 100 kHz to 1 GHz fitted into the model.
   * - 5
     - Band search on 256-cycle counts leaves the target up to 0.8 step away and vctrl on
       a rail in 1.3 % to 7.3 % of searches.
     - major
     - Binary search on 256 cycles, then the result and both neighbours on 1024 cycles.
     - Logic bench cases offset_020, offset_045, range_bottom and range_top.
   * - 6
     - Lock asserted and loss of lock never fired for a frequency error below 1.6 %.
     - major
     - Free-running counters, Gray count of fb sampled on the falling edge of ref, lock
       after four unchanged 256-cycle windows, loss of lock on any change. The window is
       now 16384 cycles (finding 32).
     - Logic bench cases railed (0.15 % error), railed_slow (0.033 %) and slip.
   * - 7
     - Band span budgeted at 1.43 times the step leaves 19 to 22 % overlap at ss_hot.
     - major
     - Span at least 1.75 times the step at tt, coverage 1.45 to 1.76 GHz.
     - Row band_overlap, bench tuning at every corner on the extracted bank: at least
       62.0 % in the CI run at commit 7952de6.
   * - 8
     - With the body at vss the varactor needs a gate bias above the supply at -40 C and
       its gate peaks at 2.1 to 2.4 V.
     - major
     - I-MOS varactor in deep n-well, vvar from a replica, coupling ratio set for a gate
       peak of at most 1.95 V at ff_cold and the largest gm.
     - Bench tank prints the largest voltage across any 1.8 V oxide in bank and varactor
       with vvar settled, 1.90 V at ff_cold and gm 15, and row oxide holds the tuning
       bench's figure over every band at 1.95 V (1.912 V at ff_cold, extracted bank).
   * - 9
     - The a2 relation checked with the series capacitor in C_bias and the differential
       capacitance predicts 9.6 mV against 25 to 33 mV, and a stiff vctrl source flatters
       a2 by about 2.7 dB.
     - major
     - C-V fit referred to the tank node, C_bias from an AC run, every tank, tuning and
       output bench with the real loads.
     - Row a2_relation, bench tank, missed at every corner and listed in signoff/pending.
       The tank, tuning, output and loop benches share one oscillator fixture with every
       real load.
   * - 10
     - a2 of a few tens of millivolts needs 30 to 40 dB of gain at 3.2 GHz, and offset
       moves the duty cycle by Vos/(pi a2).
     - major
     - Budgets for a2, gain, input offset and tp/tn matching.
     - Rows duty, duty_corners, fundamental and fundamental_corners, bench output, met at
       every corner and in every mismatch sample.
   * - 11
     - The static phase error target was mis-added, and at ss_hot with vctrl at 1.4 V the
       UP cascode can leave saturation.
     - major
     - Replica branch servoed to vctrl, mismatch at most 4 %, reset pulse at most 200 ps.
     - Rows static_phase and static_phase_corners, bench pump (at most 17.3 ps over ten
       mismatch samples at tt).
   * - 12
     - The whole transistor loop needs 230,000 to 320,000 time points, which could exceed
       30 minutes a corner.
     - major
     - CPU time measured at tt first, two-run form at any corner over 30 minutes.
     - Rows lock_typical, lock and power, bench loop, which prints cpu_min. The whole
       transistor loop at tt took 48.4 min of CPU (make loop-full), so every corner uses
       the two-run form.
   * - 13
     - The band chosen at the largest gm moves when the gm trim lowers the amplitude.
     - major
     - The 1024-cycle neighbour comparison is repeated at the trimmed gm.
     - Logic bench case gm_tank.

Second review
=============

Two later reviews covered changes made during the design and cases read off the plan and
the specification. Nothing in them was simulated by the reviewers. Each case was then run
on the shortest bench that shows it, and the table gives the result. Cases that did not
hold for this design are kept with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The I-MOS varactor puts 1.8 to 4.4 pF on vctrl, against the 0.64 pF budget for all
       of C2. With C1 at 32 pF the loop peaks by up to 2.3 dB.
     - blocker
     - C1 raised to 64 pF, R1 kept at 19.5 kohm to match the icp resistor, Icp unchanged.
       Peaking is at most 1.5 dB at 40 MHz/V with 4.6 pF on vctrl (linear equations).
       After the varactor was split (6.2 to 7.4 pF on vctrl), R1 became 9.75 kohm, C1
       128 pF and Icp 350 uA, with no drawn C2.
     - Rows bandwidth and peaking, bench blocks, met at every corner (0.84 to 1.15 dB).
   * - B
     - With C1 at 64 pF the 1 ns step has not settled within 1.4 us, so a run of that
       length shows no lock.
     - blocker
     - The settling run lasts 2.4 us.
     - Rows lock_typical and lock, bench loop.
   * - C
     - A pump bench with a stiff vctrl misses the varactor's load and its rectified
       current.
     - minor
     - The varactor cell hangs on vctrl in every pump bench.
     - Bench pump and benches pump_rails_low and pump_rails_high.
   * - D
     - No row holds the output swing. fundamental_dbc and duty pass on a small sine, so a
       part with no usable clock at ss_hot meets the table.
     - major
     - The case held: at ss_hot the smallest cycle was 0.72 V with a2 at 11.2 mV (loop
       bench, ten-cycle run, schematic). The core, TIA and buffer were reworked (Design
       review, finding 18), and bench output now checks after the gm trim that every
       ck_out cycle into 30 fF crosses 20 % and 80 % of vdd, with the duty taken at vdd/2.
     - Rows out_swing (loop bench), out_swing_trimmed and out_swing_trimmed_mismatch
       (output bench), met at every corner and in every sample.
   * - E
     - gm trimmed at -40 C and held while the die heats to 125 C loses amplitude, so a2
       falls while lock stays high.
     - major
     - The case held at tt: with no margin the code trimmed at -40 C gave 0.488 V peak at
       125 C, under the 0.5 V threshold. GM_MARGIN defaults to 2, which keeps 0.593 and
       0.588 V at tt and ff_cold, where a margin of 1 left 14 mV (output bench,
       schematic). At ss_hot's process and supply the tank does not start at -40 C, so
       the case cannot be trimmed there.
     - Rows hot_after_cold_trimmed, hot_after_cold_out_swing and
       hot_after_cold_fundamental, bench output. Open at ss_hot and listed in
       signoff/pending.
   * - F
     - The trim logic may step gm faster than the amplitude detector settles, and
       calibration then ends far below the target.
     - major
     - amp_det's worst falling settling time is 21.5 ns (2.2 reference cycles) at ss_hot
       (amp_det bench, schematic). The logic waits TRIM_WAIT cycles (32 by default) after
       each gm step and fails calibration unless amp_hi is high at the final code, and the
       model delays amp_hi by the detector's settling time.
     - Logic bench cases normal and slow_detector (a 1 us decay, with TRIM_WAIT raised),
       rows logic_failures and reset_unknowns. The output bench trims with a wait longer
       than the detector's settling at each corner.
   * - G
     - model_match divides by the 1 ns step although the comparison starts at the
       handover, where the error is about 0.35 ns, so a factor of 2 in Kvco passes.
     - major
     - The largest difference is divided by the phase error at the handover or at the
       step, whichever is smaller. At tt the row reads 4.7 %, and 39.2 to 51.2 % with the
       model's Kvco or Icp doubled or halved (loop bench, schematic).
     - Row model_match at every corner, bench loop.
   * - H
     - A servo that trims UP to match DN could leave vctrl trapped at a rail, where DN
       carries no current.
     - major
     - The case does not hold for this pump: started at either rail with the servo at its
       operating point there, C1 returns to vmid in 0.88 to 1.68 us at every corner
       (pump_rails_low and pump_rails_high benches, schematic). The logic still asserts
       hold on lol or a manual band change for HOLD_TIME cycles (4000 by default), longer
       than the 25.0 us that C1 takes to return from vdd through the hold switch at
       ss_hot (make hold-release).
     - Rows rail_recovery_low and rail_recovery_high, benches pump_rails_low and
       pump_rails_high. Logic bench cases slip and manual_band check that vctrl is back
       at vmid when hold is released.

Review of the first transistor loop
===================================

The first loop on transistors was reviewed from its netlists, its documents, the waveforms
of a CI run and the linear loop equations. The table keeps each finding with the design
change made for it and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The whole transistor loop at tt overshot the 1 ns step by 419 ps and had not
       locked after 2.4 us, while the settling run with the fitted oscillator overshot
       135 ps.
     - blocker
     - The cause was the varactor bias of findings 15 and 16, fixed there. The settling
       run and the model are held to the whole transistor run.
     - make loop-full at tt (every block schematic) locks: the worst error of the last 20
       cycles is 22.7 ps and the overshoot 197 ps, against 158 ps for the model from the
       same state. The transistors overshoot 24.8 % more than the model, outside the 20 %
       aimed at (doc/attempts/model_match-1.rst). Row model_match at every corner.
   * - 15
     - vvar came from a 1.3 uA mirror into about 7 pF, so the tank's start pulled it down
       0.13 V for 0.7 us, longer than every tuning, start and fit run.
     - blocker
     - vvar_high and vvar_low come from two low-impedance replica loops of the bias cell.
       vvar dips at most 6.2 mV when the tank starts and settles within 2.7 ns at every
       corner (tank bench, schematic).
     - Bench tank prints the dip and the settling time at every corner. Range, Kvco and
       presets are taken with vvar settled.
   * - 16
     - The varactor reached vctrl only through 4.6 kohm gate resistors, so at nanosecond
       scale vctrl held 0.3 to 0.5 pF and each pump pulse kicked it by 30 to 50 mV.
     - major
     - The varactor's channel sits on vctrl through 440 ohm with a local RF return, and
       the gate resistors are 314 ohm. vctrl sees 6.3 to 7.2 pF at vmid, a plain
       capacitance up to at least 21 MHz (tank bench, AC run, schematic).
     - Bench blocks measures the impedance on vctrl by an AC run from 100 kHz to 1 GHz
       and feeds it to the model. Row model_match.
   * - 17
     - vctrl carried the tank's 3.2 GHz common mode, 57 mV peak to peak at tt and 174 mV
       at ff_cold.
     - major
     - The local RF return of the channel node takes the common mode. The ripple on vctrl
       is 2.0, 1.2 and 3.5 mV at tt, ss_hot and ff_cold (tank bench, schematic).
     - Bench tank at every corner.
   * - 18
     - At ss_hot a2 was 11 mV and the centre tap carried a strong 1.6 GHz component, so
       the smallest ck_out cycle was 0.72 V.
     - major
     - The gm trim's target, the TIA and buffer gain and a duty loop in the buffer were set
       together, and a source capacitor in the core returns the pair's even-harmonic
       current to the tank at any gm code. ck_out crosses 20 and 80 % of vdd on every
       cycle at every corner and in every mismatch sample (output bench and loop bench,
       schematic).
     - Rows out_swing, out_swing_trimmed, fundamental and fundamental_corners, bench
       output and bench loop.
   * - 19
     - Off bank switches held their gate at 0 V with the source at vdd, 2.3 to 2.8 V
       across the oxide.
     - major
     - Off gates are held at 0.55 vdd and the on switch nodes at the on level. The
       largest voltage across any 1.8 V oxide in bank and varactor is 1.899 V at ff_cold
       with the largest gm (tank bench, CI run at commit 7952de6, bank extracted).
     - Bench tank at ff_cold and the largest gm, and row oxide (tuning bench, every band
       at gm 15, 1.912 V at ff_cold on the extracted bank).
   * - 20
     - vmid was vdd/2 and vvar followed it, so a 5 % supply step moved the tank 1 to
       2 MHz, and no bench stepped the supply.
     - major
     - vmid comes from a bandgap-style reference (0.860, 0.859 and 0.849 V at tt, ss_hot
       and ff_cold) and both vvar levels follow it. A 5 % supply step moves vvar by at
       most 1.5 mV (tank bench, schematic).
     - make loop-supply runs the whole transistor loop in lock at tt with vdd stepped from
       1.80 to 1.71 V: the phase error swings to -216 ps and is back within 50 ps after
       1680 ns, with lock held (schematic).
   * - 21
     - make lock failed on a fresh clone, because signoff sim exits 1 while a row is
       open and nothing installed matplotlib.
     - major
     - make lock plots whatever rows are open, and make packages (also run by .ci/run)
       installs the plotting packages.
     - make lock on a fresh clone with an empty HOME, which installed what it needed,
       ran the loop bench at tt and drew doc/plots/lock_settle_tt.png in 13.6 minutes
       (29.4 CPU minutes), with every row of the bench met.
   * - 22
     - The loop bench, listed last, ran alone on three cores for the last 20 minutes of
       CI.
     - minor
     - The sign-off run starts the runs of each bench in the order of the specification's
       rows, so the loop bench, whose first row comes after 32 other runs, cannot start
       first. The rows ahead of it were made cheaper so that it starts sooner: the pump
       deck lost its mismatch fixture and the output trim jumps to gm 4 before it walks
       down. The loop bench solves its transistor decks with KLU and runs its independent
       decks side by side, and the tank bench's decks run side by side at a lower
       priority. A run cache that once handed the loop bench the blocks bench's runs was
       taken out again (finding 30).
     - CI time in the datasheet. The CI run at commit 7952de6 took 16.5 minutes on 8
       cores (38.9 at commit 604d9cf, 63.2 at commit f519e5b), with the loop bench
       starting 6.4 minutes in and the rows ending at 12.1.

Review of the calibrated loop
=============================

The loop with its calibration logic, model and corner benches was reviewed from its
netlists, documents, attempts and open items, a clean-clone CI run, two short runs of the
reviewer's own, the linear loop equations against the model's parameters and a bench of
logic cases that the project had not seen. No requirement was eased. Several fixes come
with later work on the oscillator, the logic and the loop's margins; where the fix is
still to come the table says so, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Jitter is 2.47, 3.08 and 2.01 ps at tt, ss_hot and ff_cold against 1.5 ps, and 98
       to 99 % of it is noise on the varactor gates that the replica loops carry from the
       bias core with tens of megahertz of bandwidth.
     - blocker
     - Fixed. Each gate bias node of the varactor (upper, lower and fixed sections) is fed
       through 130 kohm of res_high_po into about 100 pF (20 pF of MIM over an 80 pF
       nfet_01v8 MOS capacitor), a corner near 10 kHz, and the filter resistors' own noise
       is in the budget. The gates then settle in 85 to 121 us after the supply ramp, so
       the logic waits 16384 reference cycles (164 us) from bias_en before the band search.
     - Row jitter at every corner: 0.352, 0.391 and 0.339 ps at tt, ss_hot and ff_cold,
       with the gate bias's share 0.155, 0.172 and 0.138 ps (blocks bench in the CI run at
       commit c735546, schematic, bank extracted), and 0.34 to 0.47 ps at the four
       crossings (make crossings at commit c735546). Tank bench figure gate_settle_us;
       logic bench case gate_settle.
   * - 24
     - At ss, 1.71 V and -40 C the tank does not start at gm 15 and the bias cell has not
       started 5 us after the supply ramp. The varactor gates' 314 ohm resistors put
       about 1.1 mS of loss across the tank.
     - blocker
     - Fixed. The gate resistors are 1.9 kohm, which took the gate network's loss from
       about 1.1 mS to 0.22 to 0.28 mS. The pair is LVT (nfet 60 um, pfet 160 um at 0.35
       um, with a 2 um segment always on), and the bias cell's start-up kick takes its
       drain from vdd. The added loss of the gate network, bank and varactor is still 12
       to 15 % of the coil's at the three corners against a budget of 10 %, and stands
       in signoff/pending as tank_loss. In band 31 the start margin at ss_hot is 1.85,
       under the 2 of the lock band (start_margin_top_band in signoff/pending).
     - Rows start_margin (negative conductance at gm 15 over the tank's loss, at least 2:
       3.04, 2.35 and 3.97 at tt, ss_hot and ff_cold) and bias_start (at most 3 us from the
       start of the 1 us ramp: 1.86, 2.04 and 1.81 us), bench tank in the CI run at commit
       c735546, and 2.16 to 4.15 and 1.68 to 2.27 us at the four crossings (make crossings
       at commit c735546). Rows hot_after_cold_trimmed, hot_after_cold_out_swing and
       hot_after_cold_fundamental met at every corner in the same CI run. Row oxide at
       ff_cold, 1.909 V.
   * - 25
     - vco_en does not stop the oscillator, so the tank runs from the supply ramp and in
       FAIL, and the model stops where the transistors do not.
     - major
     - Fixed. Each gm switch of the core is driven by a NAND2 and inverter of en and its
       gm bit, so no switch conducts while en is low, and the source path of the pair is
       unchanged. The logic holds gm at 0 whenever vco_en is low (reset, BIAS, FAIL and the
       oscillator enable cleared). The model stops the tank on vco_en, as the transistors
       now do.
     - Row vco_disabled at every corner (bench tank, a supply ramp with vco_en low and gm
       at 15: 0.000 mV of swing at every corner in the CI run at commit 9dfe059, against
       2985.6, 2593.0 and 3386.2 mV with vco_en high, and 2980.3 mV with the former core
       at tt in a run outside CI). Logic bench cases reset, enable
       and the failure cases, and a check in every case that gm is 0 while vco_en is
       low.
   * - 26
     - model_match compares 20 reference cycles, which end before the overshoot, so C1
       halved reads 2.7 % and the capacitance on vctrl times 1.5 reads 10.4 %.
     - major
     - Not made yet. The comparison is to run 60 cycles through the overshoot, with the
       cause of the transistors' excess overshoot carried into the model.
     - Listed in signoff/pending as model_match_overshoot
       (doc/attempts/model_match-1.rst).
   * - 27
     - The tailless core sits on vdd with 26 to 35 MHz/V of pushing at the tank, and the
       noise budget has no supply term.
     - major
     - Fixed in the budget. The tank bench prints the pushing at the tank, and the noise
       budget carries a supply term at 30 nV/rtHz, flat from 10 kHz to 50 MHz. The
       datasheet gives the density that keeps the supply's share within 0.3 ps.
     - Tank bench figure pushing_mhz_v: -40.8, -32.9 and -41.5 MHz/V at tt, ss_hot and
       ff_cold, -59.5 at ss_cold (CI run and make crossings at commit c735546). Blocks
       bench figures supply_jitter_ps (0.138 to 0.162 ps at the corners, 0.257 ps at
       ss_cold) and supply_density_limit_nv (55.6 to 65.1 nV/rtHz at the corners, 35.1 at
       ss_cold).
   * - 28
     - Static phase error is 20.37 ps in one mismatch sample, 20.19 ps at ss_cold and
       28.47 ps at ss_hot with the passives low, and a coarser time step moves the sample
       by about 4 ps.
     - major
     - Not made yet. The PFD outputs and pump switches are to be sized for their
       mismatch, with a measurement converged in its time step.
     - Row static_phase, bench pump, listed in signoff/pending, and crossing_pump_ss_cold
       and crossing_pump_passives_low (doc/attempts/static_phase-1.rst).
   * - 29
     - A gm trim that never sees amp_hi fall reports success, a tank that stops in lock is
       never restarted, the neighbour comparison can pick the farther band on a tie, and a
       manual gm write moves many codes at once.
     - major
     - Fixed. A trim that reaches gm 0 with amp_hi high fails with cause 4. In TRACK and
       HOLD the loss of fb for 16 cycles, or of amp_hi for 256 cycles in automatic mode,
       restarts calibration from the oscillator's start with lol set, and a third loss
       with no lock in between fails with cause 5. The comparison counts 4096 cycles, so
       0.1 of a band step is 2.56 counts, and measures the neighbour on the side of the
       centre's error, walking on while each band reads nearer. A manual gm moves one code
       every TRIM_WAIT + 2 cycles. A loss of amp_hi in TRACK now raises gm first
       (finding 33).
     - Logic bench cases amplitude_stuck, track_stop, track_fade, hold_stop, hold_fade,
       restart_limit, tie_above and tie_below (eight counter phases each) and manual_gm.
       Row gm_walk at every corner (bench output, a walk from gm 15 to the trimmed code,
       one code per wait).
   * - 30
     - A run cache kept runs in build/runs and handed the loop bench the blocks bench's
       outputs.
     - major
     - The cache is gone, and each bench makes every run that it measures in its own
       folder. The CPU was won back by shorter and fewer runs: the oscillator runs of the
       blocks and loop benches end at 26 ns in place of 32 (every run at tt is at 90 % of
       its swing by 13.9 ns), the kick runs end two tank cycles after the last kick's
       window, the loop bench's start runs end at 62 ns, and the loop bench leaves out the
       two inputs that a model run from lock never reads (the tank's shift with gm and the
       pump at the rails).
     - The blocks and loop benches at tt before and after the change (`signoff sim`,
       schematic bank): band, gm and power unchanged, Kvco 42.26 against 42.34 MHz/V,
       step_error_pct 3.96 against 3.99, bandwidth 2.28 against 2.31 MHz, peaking 0.95
       against 0.88 dB. CI time in the datasheet.
   * - 31
     - The blocks and loop benches run one gm code below the code that the logic's trim
       leaves.
     - minor
     - Fixed. The blocks and loop benches take the highest code under the detector's
       threshold and add GM_MARGIN, and fail where the tank never falls under it, as the
       logic does. The code rose by one at tt and ss_hot, to gm 3 and 4 in the CI run at
       commit 9dfe059.
     - Benches blocks and loop, and unit tests of the rule.
   * - 32
     - Lock asserts after 1024 cycles with no change of the count difference, so a loop
       within about 1000 ppm shows lock, and a loop that cannot hold its band slips, goes
       through hold and relocks without a band search.
     - major
     - Made. Lock rises after 16384 cycles with no change of the count difference, which
       resolves 61 ppm. In the automatic sequence a change 1024 cycles after a hold
       release is a slip even before lock, and the second slip in a band with no lock
       between holds vctrl at vmid and walks the comparison from that band. Two searches
       with no lock between end in FAIL with cause 6, and lol stays set until lock
       returns.
     - Logic bench cases drift_down, drift_up and drift_back (the tank drifting 1 % over
       1 ms in lock, and 1.5 % back), railed_slow (a slip every 3000 cycles, never lock),
       no_band_holds (FAIL with cause 6), and in every case the window from cal_done and
       from each hold release, and lock low 8 cycles after every wrap of the PFD's phase.
   * - 33
     - A part trimmed cool ends at gm 2 at tt, and at 125 C and 1.71 V its tank settles
       under the detector's threshold, so amp_hi stays low and the logic restarts
       calibration in use.
     - major
     - GM_MARGIN resets to 3, sized from the output bench's run trimmed at -40 C and
       1.89 V and run at 125 C and 1.71 V. In TRACK, amp_hi low for 256 cycles now raises
       gm one code every TRIM_WAIT + 2 cycles with no hold and no lol, and calibration
       restarts only from gm 15 with amp_hi still low, or on a loss of fb.
     - Row hot_after_cold_amp_hi at every corner (bench output), with out_swing and the
       fundamental in the same run. Logic bench cases amplitude_lock (gm 8 to 13 in lock),
       amplitude_drift (an amplitude falling with a tank drift, gm 8 to 10) and
       track_fade (gm raised to 15, then the restart).
   * - 34
     - The blocks and loop benches trim gm against an ideal threshold instead of the
       detector.
     - minor
     - Not made yet. Both benches take the logic's margin, now 3 codes, over the code
       where the ideal threshold falls.
     - Open. The output bench trims with amp_det; the blocks and loop benches do not.
   * - 35
     - A part calibrated at -40 C and used at 125 C leaves its band's usable window at ss,
       and at tt its lock point reaches a gain at which bandwidth and peaking fail.
     - major
     - Made. A slow tracking path, chf_track, moves the varactor's fixed section from
       vctrl against vmid while the loop runs, and chf resets 0.2 V under vvar_low in hold
       ("Use in service, attempt 3"). Moving the hold point alone ("Use in service,
       attempt 1") moved the failure to the bottom of the band and was not kept. The
       lower reset took band 0 under 3.28 GHz at ff, 1.89 V and -40 C with the passives
       high, so the bank was mended (Design failure notes, note 87).
     - Rows service_vctrl_low, service_vctrl_high, service_bandwidth, service_peaking and
       service_oxide at every corner (bench service, with the path's settled state from a
       DC deck of the cell and oscillator runs with chf where it settles), and the budget
       in section 10 of the datasheet. The tracking loop's settling in time is not
       simulated, which signoff/pending lists. Row range_high of
       signoff/range_crossing.toml holds that crossing.
