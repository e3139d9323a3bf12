.. ==============================================================================
.. a2_relation-3.rst     Third attempt at the a2 relation row
.. ==============================================================================

a2 relation, attempt 3: a stiff return for the tuned sections
==============================================================

The tuned sections' channel return was made stiff like the fixed section's, so that their
harmonic charge reaches the tank as the relation assumes: 3.9 pF from the channel to vss
behind 130 ohm to vctrl, with 1 pF on vctrl, in place of 0.5 pF behind 440 ohm with 3.2 pF.
Everything else was as in the committed cell (tuned sections of 260 um).

At ss_hot the worst error fell from 151.2 % to 88.5 % and a2 at the trimmed gm rose from
20.8 to 23.4 mV, but the transients still gave 22.0 to 25.2 mV over gm 4, 9 and 15 against
28.6 to 46.9 mV from the relation (tank bench at ss_hot on a copy of the schematic netlist).
The return put 8.5 pF on vctrl at vmid instead of 7.2 pF, and the same return had given 12 mV
of 3.2 GHz ripple on vctrl at ff_cold, so the cell keeps the lighter return.

The relation takes a2 to grow with A^2 from the varactor alone. In this tank a2 at the
centre tap is nearly flat in gm because the tailless pair adds a second harmonic of its own
that cancels more of the varactor's as its amplitude saturates, and the pair loads the
centre tap with about 25 mS of common-mode conductance at 3.2 GHz at tt, beside 19 to 29 mS of
capacitive admittance, which the relation leaves out. The row stays out of reach with this
core. The best figure is 88.5 % at ss_hot with the stiff return, and 142.8 to 195.3 % with
the committed cell.
