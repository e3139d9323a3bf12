.. ==============================================================================
.. peaking-4.rst         Peaking, attempt 4: the old filter on the split varactor
.. ==============================================================================

Peaking, attempt 4
==================

The blocks bench was first run on the redesigned tuning path (split varactor
bias, vvar from two replica loops, vmid from the reference core) with the pump
and filter unchanged: Icp of 200 uA, R1 19.5 kohm, C1 64 pF and 0.24 pF drawn
on vctrl (`signoff sim signoff/aldra.toml blocks --corner tt`, schematic).

The gates are now stiff, and the bandwidth was met (1.71 MHz at the high end
of the lock window, 1.87 MHz at the low end), but the varactor puts 6.9 pF of
channel capacitance on vctrl, against 3 pF before. With C1 only 9 times the
capacitance on vctrl the pole of the filter sits near the crossover, and the
model peaked by 2.85 dB at the low end of the window (2.35 dB at the high
end), against at most 1.5 dB.

The filter fitted to the AC run of vctrl read R1 18.7 kohm, C1 61.4 pF and
6.9 pF on vctrl. The design that followed raises C1 to 128 pF, 18 times the
capacitance on vctrl, halves R1 to 9.75 kohm (one 6.5 kohm unit and two in
parallel) and raises Icp to 350 uA (icp of 35 uA from the bias). The product
Icp R1, which sets the bandwidth, moves from 3.9 V to 3.4 V.
With it the blocks bench gives 2.01 to 2.23 MHz and at most 0.84 dB of
peaking at tt, and meets both rows at ss_hot and ff_cold as well (schematic,
commit eace8a4).
