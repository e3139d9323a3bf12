.. ==============================================================================
.. peaking-2.rst         Peaking, attempt 2: a retuned pump and filter
.. ==============================================================================

Peaking, attempt 2
==================

The search of Bandwidth, attempt 2 (R1 2 to 8 units of 6.5 kohm, C1 64 to
192 pF, Icp 100 to 700 uA, linear loop with the filter fitted at tt) gave no
point with peaking at or below 1.5 dB and the bandwidth met. The least peaking
with the bandwidth met was 1.69 dB (R1 13 kohm, C1 192 pF, Icp 560 uA). With
the gates stiff the same search reaches 0.94 dB (R1 13 kohm, C1 96 pF, Icp
325 uA), so the peaking waits for the varactor's gate network.
