.. ==============================================================================
.. a2_relation-1.rst     First attempt at the a2 relation row
.. ==============================================================================

a2 relation, attempt 1: two tuned sections
==========================================

The varactor had its two tuned sections only (upper and lower, 230 um each, 0.94 pF
coupling) with their channel on a 0.5 pF local return behind 440 ohm. The tank bench fitted
the nfet's C-V to the tanh form (alpha 3.68 /V, K -0.336 pF at tt), referred it to the tank
node through r^3 at each section's bias and swing r A, and took C_bias as 4/3 of the
common-mode capacitance per node from an AC run at 3.2 GHz (0.97 pF at tt).

At the trimmed gm (2) the relation gave 22.7 and 29.0 mV against 24.3 and 24.9 mV from the
transients at vctrl 0.665 and 1.063 V. At gm 8 and 15 the transients fell to 14.4 to 14.7 mV
while the relation rose to 34 to 53 mV, so the worst error was 266.5 % (tank bench at tt,
schematic).

A run with both varactor sections held in strong inversion, where their C-V is flat, still
gave 20.2 mV at gm 2 and 10.1 mV at gm 8 at the centre tap. Most of a2 comes from the
cross-coupled pair, whose share falls as its amplitude saturates, and the relation, which
holds the varactor alone responsible, cannot follow it across gm codes.
