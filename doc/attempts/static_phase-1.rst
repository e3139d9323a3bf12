.. ==============================================================================
.. static_phase-1.rst    Static phase, attempt 1: the pump at 350 uA
.. ==============================================================================

Static phase error under mismatch, attempt 1
============================================

With the pump at 200 uA the ten mismatch samples at tt gave 5.45 to 17.26 ps (pump bench,
schematic). For the varactor's 7 pF on vctrl the pump was raised to 350 uA, with R1 halved
to 9.75 kohm and C1 doubled to 128 pF, which met bandwidth and peaking at every corner.

The pump bench then gives 1.33 to 20.35 ps over the same ten samples against at most
20 ps (`signoff sim signoff/aldra.toml pump --corner tt`, schematic, commit eace8a4), and
4.56, 5.52 and 1.52 ps at tt, ss_hot and ff_cold without mismatch. In the worst sample
the PFD's own mismatch puts its equal-pulse point at +12.5 ps, and the pump adds its
+5.5 ps, which is there at nominal as well. The pump's share follows its up and down
mismatch times the reset pulse, so the next attempt is to trim the pump's nominal
offset to zero, which would bring the worst sample to about 15 ps.
