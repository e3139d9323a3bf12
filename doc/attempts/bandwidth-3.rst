.. ==============================================================================
.. bandwidth-3.rst       Bandwidth, attempt 3: gates held stiff in the AC run
.. ==============================================================================

Bandwidth, attempt 3
====================

The AC run of vctrl at tt was repeated with vvar held by a source at its
settled level (1.443 V), standing for the stiff vvar that the tuning path is
being given. This is an experiment on the blocks bench's impedance deck, not a
bench of its own. The fitted filter became physical (R1 19.4 kohm, C1 63.8 pF,
0.69 pF on vctrl, 3.5 pF of varactor channel behind 2.2 pF of gate coupling
and 2.46 kohm of gate resistance, 2.5 % fit error), and the voltage across
the varactor stays within 1 % of vctrl up to 1.6 MHz.

With the pump and filter as they are, the model gives 1.35 MHz at the low end
of the tt lock window (Kvco 24.4 MHz/V) and 2.18 MHz at the high end
(44.0 MHz/V), with 1.72 dB of peaking. A search over R1 (1 to 6 units),
C1 (64 to 192 pF), extra drawn C2 (0 to 2 pF) and Icp (100 to 900 uA) finds
1.46 to 2.49 MHz with 1.17 dB at R1 13 kohm, C1 80 pF and Icp 320 uA. That
holds tt with 4 % of margin at each end, and no fixed setting holds all three
corners, because the lock window alone spans a Kvco ratio of 1.8 (1.54 at
ff_cold) and ss_hot's window sits 8 % lower (22.6 to 40.1 MHz/V). The row
needs Kvco held within about 1.5 to 1 over each corner's lock window, or an
Icp that follows Kvco across the window.
