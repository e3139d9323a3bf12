.. ==============================================================================
.. service-2.rst         Use in service, attempt 2: a tracking path
.. ==============================================================================

Use in service, attempt 2: the fixed section as a tracking varactor
===================================================================

The budget of the service bench shows that the tuned sections cannot absorb the drift at
ss whatever their hold point (doc/attempts/service-1.rst). At ss_hot the step, the drift
both ways, the supply and the margins need 34.3 MHz of a band, and the part of the band
where the loop keeps its bandwidth and peaking holds 17.9 MHz (service bench at ss_hot,
run outside CI at commit 8edfeb5, schematic with the bank extracted).

A slow tracking path leaves the tuned sections at the hold point, where their gain is
highest, and moves a second capacitance instead. The varactor's fixed section (M5 and M6,
gates on the filtered vvar_high, channel on chf, fed from vvar_low through 130 kohm with
about 100 pF on chf) can serve: an integrator far below the loop's bandwidth would drive
chf until vctrl returns to vmid. The tracking path then has to cover half a band step,
the drift and the supply, which at ss is about 15 MHz upward (calibrated cold, used hot)
and 13 MHz downward.

The range of the fixed section was measured with chf forced by a source in the
oscillator fixture, at ss, 125 C and 1.71 V in band 5 at gm 3 with vctrl at 0.889 V
(a study run outside CI on the design of commit e7f15c3, schematic with the bank
extracted). The tank moved as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - chf (V)
     - Shift from its own bias (V)
     - Tank (MHz)
   * - 0.481
     - -0.6
     - 1577.85
   * - 0.681
     - -0.4
     - 1581.31
   * - 0.881
     - -0.2
     - 1587.80
   * - 1.081
     - 0
     - 1596.06
   * - 1.281
     - +0.2
     - 1603.11
   * - 1.481
     - +0.4
     - 1606.79
   * - 1.681
     - +0.6
     - 1606.12

The fixed section as drawn covers 10.7 MHz upward and more than 18 MHz downward from its
own bias, so upward it falls short of the 15 MHz that ss needs. Its bias would have to
sit about 0.1 V lower, or the section be made larger.

A second study on the design of commit 8edfeb5 (GM_MARGIN 3) took each use condition of
the service bench and found by bisection the forced chf that puts the tank on each of the
three targets with vctrl held at that condition's vmid, as an ideal tracking path would
leave it. The tuned sections' gain was then taken from vctrl points 0.05 V either side of
vmid at that chf, and the linear loop from the service bench's pump, filter and charge
gain at the same condition (study bench outside CI and outside signoff, schematic with the
bank extracted). The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Targets reached of 12, fixed section as drawn
     - 11
     - 9
     - 12
   * - Largest miss above the top (MHz)
     - 2.21
     - 6.25
     - none
   * - Targets reached of 12, chf fed from vvar_low less 0.2 V
     - 12
     - 12
     - 12
   * - chf needed with that feed (V)
     - 0.575 to 1.217
     - 0.572 to 1.389
     - 0.697 to 1.039
   * - Tuned gain at vmid with that feed (MHz/V)
     - 40.5 and up
     - 44.6 to 50.4
     - 36.6 and up
   * - Bandwidth with that feed (MHz)
     - 2.018 to 2.243
     - 1.708 to 2.255
     - within the row
   * - Peaking with that feed (dB)
     - within the row
     - at most 1.20
     - at most 1.05

Every miss of the section as drawn is a part calibrated cold and used hot with a target
above the hold, because the tank stops rising near chf = 1.5 V. A fixed section of twice
the width (600 um, its coupling capacitors and deep n-well scaled with it) took the top
of the range at ss_hot to 3.2189 GHz against at least 3.28 GHz, and its service run
stopped because calibration at 125 C ended in band 0, which has no upper neighbour.
Width alone therefore cannot give the reach. With the section as drawn and its feed
0.2 V lower the top of the range stays at 3.2937 GHz at ss_hot and 3.5689 GHz at
ff_cold, the oxide row stays at 1.909 V, and the fixed gates see at most 1.506 V across
their oxide (tuning bench and study bench at ss_hot and ff_cold, outside CI). The margin
is about 1.35 MHz at the top of the chf range and 1.8 MHz at its bottom at ss_hot.

A sketch of the integrator, a symmetric transconductor with a 100 nA tail that is off in
hold, with R12's feed switched in during hold, gave 0.91 uS at ss, 125 C and 1.71 V and
1.62 uS at ff, -40 C and 1.89 V, and keeps at least half its output current in both
directions from 0.04 to 1.66 V of chf at ss (DC sweeps outside CI, with vmid and vvar_low
set by hand and an ideal 1 uA bias). With about 100 pF on chf that is a tracking loop near
1 kHz, three decades under the loop's bandwidth. Its input offset is about 2.3 mV at ss.

This study forces chf with an ideal source, so it shows the reach of the path and not a
figure of the product. The tracking path is not built into the design yet, and the rows
service_vctrl_high, service_bandwidth and service_peaking stay open. The next step is the
integrator as a leaf cell on chf with its own enable from the logic, the feed of chf
lowered by 0.2 V, and the service bench taking the lock point at vmid where the path
reaches the target. The oxide row does not cover the fixed section's gates yet, which the
tuning bench leaves out.
