.. ==============================================================================
.. tank_loss-1.rst       Added tank loss, attempt 1: gate resistors
.. ==============================================================================

Added tank loss, attempt 1: the varactor's gate resistors
=========================================================

The loss that the bank, the varactor and its gate network add across the tank at 1.6 GHz
may be at most 10 % of the coil's. The tank bench measures it by an AC run of the coil,
the extracted bank at the lock band and the varactor biased by the bias cell
(benches/tank_loss.sp), and takes the gate network's share from the real power in the
gate resistors.

Each varactor gate sat behind 314 ohm on a 1.06 pF coupling capacitor, which put about
1.1 mS across the tank, 22 % of the coil's 4.95 mS (Design review, finding 24). The four
gate resistors were raised to 1.9 kohm (res_high_po 1.41 by 7 um), which keeps the gate
corner near 35 MHz, well above the loop's bandwidth. The gate network's share fell to
0.22 to 0.28 mS. The added loss is then 15.0 % at tt, 12.6 % at ss_hot, 14.3 % at
ff_cold and 12.4 % at ss_cold (tank bench, schematic with the bank extracted, runs at
commits e25027a, 6a1c5fd and bab3e83), still over the budget.

Of what is left, the bank's on-switches give 0.29 to 0.45 mS, about 9 % of the coil's loss
at tt by themselves, and the gate network about 5 %. Meeting 10 % needs both the bank's
switches at about twice their width, which adds off-capacitance and costs tuning ratio at
ss_hot (the top of the range is 3.328 GHz against at least 3.28 GHz), and the gate
resistors at about 3.5 to 4 kohm, which brings the gate corner down to about 18 MHz. The
bank is drawn, so its change goes through layout/cap_bank.tcl and its own sign-off.

In the CI run at commit c735546 the added loss is 14.9, 11.7 and 14.4 % at tt, ss_hot and
ff_cold, and make crossings at the same commit gives 11.9 % at ss_cold, 9.8 % at
ff_cold_passives_high and 21.5 and 21.8 % at the two crossings with the passives low, where
the lock band sits higher in the bank and the bank alone gives 0.78 mS (tank bench,
schematic with the bank extracted).
