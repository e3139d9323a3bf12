.. ==============================================================================
.. jitter-1.rst          Jitter, attempt 1: gate bias from the replica loops
.. ==============================================================================

Jitter, attempt 1
=================

The jitter row was met with the first tuning path, whose varactor gates were biased
through 4.6 kohm from a high-impedance replica: 0.45, 0.41 and 0.37 ps at tt, ss_hot and
ff_cold (blocks bench, schematic). That bias moved with the tank's start and left the
range, Kvco and presets unsettled (Design review, finding 15), so it was replaced.

In the design that replaced it, two low-impedance replica loops in the bias cell drive
vvar_high and vvar_low, the gates sit behind 314 ohm, and vmid comes from the reference
core. The blocks bench then gives 2.43, 3.07 and 2.01 ps at tt, ss_hot and ff_cold
against at most 1.5 ps (`signoff sim signoff/aldra.toml blocks`, schematic, commit
eace8a4, figures unchanged on the merged design at tt: 2.47 ps). Of it, 98 to 99 % is the
noise on the varactor gates, 480, 528 and 433 nV/rtHz at 1 MHz. The replica loops pass
the noise of the reference core, its amplifier and the vmid string to the gates with a
bandwidth of tens of megahertz, and the gates tune the tank as vctrl does, but outside the
loop filter, so the loop rejects the noise only below its own bandwidth.

The noise must fall by about 2.1 times at ss_hot. The next attempt filters vvar_high and
vvar_low at the varactor (a series resistor and a capacitor to the channel node), which
keeps their settling after the tank starts within a few tens of nanoseconds and leaves
the loops' DC accuracy alone, and is to be checked against the tank bench's vvar dip and
settling rows.
