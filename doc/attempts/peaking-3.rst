.. ==============================================================================
.. peaking-3.rst         Peaking, attempt 3: gates held stiff in the AC run
.. ==============================================================================

Peaking, attempt 3
==================

With vvar held at its settled level in the AC run of vctrl at tt (see
Bandwidth, attempt 3), the loop as built peaks by 1.72 dB at the high end of
the lock window, because the gate network's corner near 11 MHz still takes
5 to 12 degrees at the crossover. R1 13 kohm, C1 80 pF and Icp 320 uA bring
it to 1.17 dB at both ends of the tt window, which shows that the peaking row
can be met once the gates are stiff.
