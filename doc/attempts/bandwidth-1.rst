.. ==============================================================================
.. bandwidth-1.rst       Bandwidth, attempt 1: the loop as first sized
.. ==============================================================================

Bandwidth, attempt 1
====================

The loop ran as first sized: Icp about 200 uA at tt, R1 of three 6.5 kohm
res_high_po units, C1 of 64 pF and 0.24 pF drawn on vctrl. The blocks bench
(`signoff sim signoff/aldra.toml blocks --corner CORNER`, schematic) measured
the blocks and ran the model from a 20 ps phase step at both ends of the lock
window and at the 1.6 GHz lock point.

The table gives the model's closed-loop bandwidth at the two ends of the lock
window, against the specification's 1.4 to 2.6 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco, low end (MHz/V)
     - Bandwidth, low end (MHz)
     - Kvco, high end (MHz/V)
     - Bandwidth, high end (MHz)
   * - tt
     - 24.4
     - 0.98
     - 44.0
     - 1.49
   * - ss_hot
     - 22.6
     - 0.80
     - 40.1
     - 1.25
   * - ff_cold
     - 26.1
     - 1.11
     - 40.1
     - 1.49

The bandwidth is low at every corner because the varactor's gates follow
vctrl above a few hundred kilohertz. The AC run of vctrl shows the voltage
across the varactor falling from 0.98 of vctrl at 100 kHz to 0.55 of it from
2 MHz up, so the loop has about half the gain it was sized for. The gates
return to vvar through the bias resistors and a slow vvar source (Design
review, findings 15 and 16).
