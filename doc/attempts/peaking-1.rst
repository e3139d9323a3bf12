.. ==============================================================================
.. peaking-1.rst         Peaking, attempt 1: the loop as first sized
.. ==============================================================================

Peaking, attempt 1
==================

The loop ran as first sized (Icp about 200 uA at tt, R1 19.5 kohm, C1 64 pF,
0.24 pF drawn on vctrl). The blocks bench (schematic) ran the model from a
20 ps phase step at both ends of the lock window and at the lock point. The
largest peaking was 2.66 dB at tt, 2.92 dB at ss_hot and 3.22 dB at ff_cold,
against at most 1.5 dB.

The varactor's gate network puts a lag between vctrl and the voltage across
the varactor, from 1 at 100 kHz to 0.55 above 2 MHz, with up to 17 degrees
of phase lag near 500 kHz (AC run of vctrl, tt). At the crossover it takes
11 to 14 degrees of phase margin.
