.. ==============================================================================
.. a2_relation-2.rst     Second attempt at the a2 relation row
.. ==============================================================================

a2 relation, attempt 2: a fixed section for the second harmonic
================================================================

A fixed section was added to the varactor so that its own harmonic would outweigh the pair's:
two 300 um nfets with 2.07 pF coupling, gates at vvar_high and channel on a 10 pF return fed
from vvar_low, so they sit 0.4 V into their slope whatever vctrl does. The relation sums r^3
times the fitted slope over the three sections.

a2 at the trimmed gm rose from 25.1 to 30.2 mV at tt, from 10.8 to 21.2 mV at ss_hot and
from 40.0 to 40.6 mV at ff_cold, but a2 still hardly moves with the gm code (ss_hot: 20.5,
22.1 and 22.4 mV at gm 4, 9 and 15) while the relation grows with A^2 (35 to 54 mV). The worst
errors were 187.7 % at tt, 142.8 % at ss_hot and 147.0 % at ff_cold (tank bench, schematic).
