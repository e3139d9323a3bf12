.. ==============================================================================
.. design_review.rst     Faults found in the plan and their cover
.. ==============================================================================

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults that they could show. The table
below keeps each finding with its failing case, its severity, the fix made in the plan, and
the test or run that covers it in this project. A cover marked open has no run yet and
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
     - Rows bandwidth and peaking, bench blocks (open). The loop filter cell uses these
       values.
   * - 2
     - Kvco budgeted over 3:1 while one fixed Icp R can hold +-30 % of bandwidth over
       only about 1.6:1.
     - blocker
     - Kvco at lock budgeted as one value, 40 MHz/V at the tank +-15 %.
     - The tuning bench prints kvco_mhz_v at each corner. Rows bandwidth and peaking
       (open).
   * - 3
     - Icp from a beta multiplier scales as 1/(mu R^2), so Icp R1 is 1.39 times nominal
       at ss_hot and 0.75 at ff_cold.
     - major
     - Icp is a voltage across a res_high_po matched to R1.
     - Bench blocks at ss_hot and ff_cold, rows bandwidth and peaking (open).
   * - 4
     - The capacitance already on vctrl (about 0.4 pF) adds to C2 and raises peaking to
       1.49 dB.
     - major
     - C2 = 0.64 pF counts every capacitance on vctrl. The I-MOS varactor alone puts
       1.8 to 4.4 pF there, so C1 was raised to 64 pF (second review, case A).
     - Bench blocks, by an AC run of vctrl (open).
   * - 5
     - Band search on 256-cycle counts leaves the target up to 0.8 step away and vctrl on
       a rail in 1.3 % to 7.3 % of searches.
     - major
     - Binary search on 256 cycles, then the result and both neighbours on 1024 cycles.
     - Logic bench cases at 0.2 and 0.45 step and at each end of the range (open).
   * - 6
     - Lock asserted and loss of lock never fired for a frequency error below 1.6 %.
     - major
     - Free-running counters, Gray count of fb sampled on the falling edge of ref, lock
       after four unchanged 256-cycle windows, loss of lock on any change.
     - Logic bench cases with a 0.15 % error and one cycle slip (open).
   * - 7
     - Band span budgeted at 1.43 times the step leaves 19 to 22 % overlap at ss_hot.
     - major
     - Span at least 1.75 times the step at tt, coverage 1.45 to 1.76 GHz.
     - Row band_overlap, bench tuning at every corner (schematic bank until the bank is
       drawn).
   * - 8
     - With the body at vss the varactor needs a gate bias above the supply at -40 C and
       its gate peaks at 2.1 to 2.4 V.
     - major
     - I-MOS varactor in deep n-well, vvar from a replica, coupling ratio set for a gate
       peak of at most 1.95 V at ff_cold and the largest gm.
     - Bench tuning prints the highest varactor gate voltage, 1.995 V at ff_cold in its
       30 ns runs (open, with the settled figure waiting for the tank bench).
   * - 9
     - The a2 relation checked with the series capacitor in C_bias and the differential
       capacitance predicts 9.6 mV against 25 to 33 mV, and a stiff vctrl source flatters
       a2 by about 2.7 dB.
     - major
     - C-V fit referred to the tank node, C_bias from an AC run, every tank, tuning and
       output bench with the real loads.
     - Row a2_relation, bench tank (open). The tuning and loop benches hold the divider
       on tp, the dummy on tn, vctrl on the loop filter and the pump, and vvar from the
       bias cell.
   * - 10
     - a2 of a few tens of millivolts needs 30 to 40 dB of gain at 3.2 GHz, and offset
       moves the duty cycle by Vos/(pi a2).
     - major
     - Budgets for a2, gain, input offset and tp/tn matching.
     - Rows duty, duty_corners, fundamental and fundamental_corners, bench output (open).
       The output path bench covers gain, duty and fundamental on the TIA and buffer alone.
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
     - Logic bench case with a tank that moves with gm (open).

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
     - Rows bandwidth and peaking (open).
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
     - Bench pump and bench pump_rails.
   * - D
     - No row holds the output swing. fundamental_dbc and duty pass on a small sine, so a
       part with no usable clock at ss_hot meets the table.
     - major
     - The loop run prints the smallest ck_out cycle into 30 fF and whether every cycle
       crosses 20 % and 80 % of vdd, held by the project's row out_swing. The case holds:
       at ss_hot the smallest cycle is 0.72 V and a2 is 11.2 mV (loop bench, ten-cycle
       run, schematic).
     - Row out_swing, bench loop at every corner (open at ss_hot).
   * - E
     - gm trimmed at -40 C and held while the die heats to 125 C loses amplitude, so a2
       falls while lock stays high.
     - major
     - The default gm margin is sized from output runs at 125 C with the code trimmed at
       -40 C, at the same process and supply. The case holds at tt: the trim at -40 C
       picks gm 1, which gives 0.488 V peak at 125 C, under the 0.5 V threshold, and the
       trim there picks gm 2 (tuning bench at tt, 1.8 V, -40 and 125 C, schematic).
     - Open (output bench and gm trim logic not built).
   * - F
     - The trim logic may step gm faster than the amplitude detector settles, and
       calibration then ends far below the target.
     - major
     - The logic waits longer than amp_det's worst falling settling time after each gm
       step, the model carries that delay, and amp_hi is required at the final code.
     - Open (logic and model not built).
   * - G
     - model_match divides by the 1 ns step although the comparison starts at the
       handover, where the error is about 0.35 ns, so a factor of 2 in Kvco passes.
     - major
     - The largest difference is divided by the phase error at the handover.
     - Open (model not built).
   * - H
     - A servo that trims UP to match DN could leave vctrl trapped at a rail, where DN
       carries no current.
     - major
     - The case does not hold for this pump: started at either rail with the servo at its
       operating point there, C1 returns to vmid in 0.8 to 1.6 us at every corner
       (pump_rails bench, schematic). The logic must still assert hold on lol or a manual
       band change until vctrl is back at vmid.
     - Rows rail_recovery_low and rail_recovery_high, bench pump_rails. The hold rule is
       open with the logic.
