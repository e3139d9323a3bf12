.. ==============================================================================
.. bandwidth-2.rst       Bandwidth, attempt 2: a retuned pump and filter
.. ==============================================================================

Bandwidth, attempt 2
====================

The pump current and the filter were searched with the model's linear loop,
which agrees with the real-number model's phase-step runs within 3 %, using
the filter fitted to the AC run of vctrl at tt (blocks bench, schematic). R1
was stepped over 2 to 8 units of 6.5 kohm, C1 over 64 to 192 pF and Icp over
100 to 700 uA, with Kvco at the two ends of the tt lock window (24.4 and
44.0 MHz/V).

Bandwidth between 1.45 and 2.5 MHz at both ends needs Icp of 360 uA or more
and C1 of 128 pF or more, against 200 uA and 64 pF today. The least peaking of
those points is 1.69 dB (R1 13 kohm, C1 192 pF, Icp 560 uA), over the 1.5 dB
limit, so no point meets both rows. The design was not changed, since a pump
of two to three times the current and a C1 of two to three times the area
would be sized around the varactor's gate network, which is being made stiff.
With stiff gates the loop sees a plain second-order filter, and with about
4.5 pF on vctrl the same search finds R1 13 kohm, C1 96 pF and Icp 325 uA
giving 1.46 to 2.54 MHz and 0.94 dB at tt, which a Kvco window of 1.8 to 1
leaves with little margin.
