.. ==============================================================================
.. service-1.rst         Use in service, attempt 1: the hold point moved
.. ==============================================================================

Use in service, attempt 1: the hold point at the band's frequency middle
========================================================================

The service bench calibrates a part at one temperature end at the corner's supply and
runs its band at the other end with the supply 3 % either side, within 1.71 to 1.89 V. On
the design of commit e7f15c3 (GM_MARGIN 2), a part calibrated at -40 C and used at 125 C
at ss cannot reach a target half a band step above its hold frequency: the band's curve at
125 C tops out at 1608.8 MHz against a target of 1609.7 MHz, and the loop rails (service
bench at ss_hot, schematic with the bank extracted, run outside CI). With GM_MARGIN 3
(commit c362450 and the margin change) the same target at tt needs vctrl 1.265 V, where
the oscillator's gain is 10.8 MHz/V and the linear loop gives 0.59 MHz and 1.88 dB
(service bench at tt, run outside CI). In both the hold point sits in the upper half of
the band's frequency span, where the curve flattens.

The tuned sections' gate bias follows vmid through the replica loops, 0.31 V under vmid
at the replica's source. Moving that offset to 0.21 V (R12 of the bias cell from 25.4 to
17.2 um) raises both gate biases by 0.1 V, so the C-V curves move 0.1 V up in vctrl and
the hold point lands about 4 MHz lower in the band's span. The oxide row is unchanged at
1.909 V at ff_cold (tuning bench, the bank's switches set it).

At ss_hot the change removes the railed point. The highest lock point is then 1.173 V,
but the lowest falls to 0.420 V, under the 0.45 V bound, and its bandwidth is 0.91 MHz
(hot to cold at 1.71 V, target half a step under the hold, 27 MHz/V and 234 uA of pump
current). Peaking is at most 1.24 dB (service bench at ss_hot on the design of commit
e7f15c3 with this change, schematic with the bank extracted, run outside CI). The change moves the failure from one end of
the band to the other, and the bench's budget shows why: the step, the drift both ways,
the supply and 50 mV of margin at each side need 33.4 MHz, and the part of the band where
the loop keeps its bandwidth and peaking holds 18.3 MHz. The change was not kept.
