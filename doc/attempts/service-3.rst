.. ==============================================================================
.. service-3.rst         Use in service, attempt 3: the tracking path built
.. ==============================================================================

Use in service, attempt 3: the tracking path built
==================================================

The second attempt ("Use in service, attempt 2: the fixed section as a tracking
varactor") showed with chf forced by an ideal source that the varactor's fixed section can
take up the band step, the drift and the supply at every corner once chf resets 0.2 V under
vvar_low. This attempt builds that path into the product.

The change
----------

- chf_track, a leaf cell of its own. While track is high, a symmetric OTA with a 200 nA tail
  (mirrored at a fiftieth from the bias cell's spare 10 uA) drives chf from vctrl against
  vmid, so chf moves until vctrl is back near vmid. Its gm is 1.9 uS at ss, 125 C and
  1.71 V and 3.2 uS at ff, -40 C and 1.89 V (DC runs of the cell of commit 03bbf4d with the bias cell's
  schematic at those conditions, outside CI), which with the 100 pF on chf and the fixed section's gain makes a loop of
  about a kilohertz, three decades under the loop's bandwidth. While track is low the OTA is
  off and chf returns to a tap at 0.82 of vvar_low (180 and 810 kohm of res_high_po) through
  a transmission gate, 0.197 V under vvar_low at ss, 125 C and 1.71 V, 0.209 V at tt and
  0.215 V at ff, -40 C and 1.89 V.
- The varactor's R12 (130 kohm from vvar_low to chf) is gone, since the tap's 147 kohm
  takes its place, and chf is a port of the varactor.
- The oscillator level instances chf_track, with vmid, ibias and track as new ports. The
  analog top level has a track input.
- The logic drives track high one reference cycle after the pump comes on out of hold, and
  low in the cycle that hold or a pump disable arrives. Calibration therefore sees every part
  with chf at its reset, and the loop bench's decks start with track low, so that the
  operating point finds chf at its reset, and raise it one reference cycle in.

How the service bench judges it
-------------------------------

A tracking loop of a kilohertz settles in milliseconds, which a transient run at 3.2 GHz
cannot reach. The bench therefore finds the settled state from two kinds of transistor
run at each use condition. A DC deck (benches/chf_track.sp) holds chf at levels from 0.2
to 1.65 V with chf_track on, the varactor on chf (its leakage included) and the bias cell,
and finds at each level the vctrl at which chf_track's output current is zero: the input
at which the path settles. The reach is the span of chf over which that input lies within
30 mV of vmid. The oscillator fixture, with track low and a source holding chf, then runs
at five chf levels across the reach with vctrl at the settled input, and for each target
at the chf that the grid gives and at GAIN_STEP from it, which gives the tank there and
the tuned sections' gain. Where a target lies beyond the reach, chf is held at the reach's
end and the loop's vctrl is searched for instead.

The run
-------

Service bench at ss_hot, run outside CI on this change before it was committed (schematic,
bank extracted). Calibrated at -40 C the part takes band 4 at gm 4 with the hold at
1603.53 MHz, and at 125 C band 3 at gm 5 with the hold at 1603.86 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - chf held at its reset
     - With the path
   * - Targets reached of 12
     - 10 (two railed)
     - 12, every chf inside the reach
   * - Lock points (V)
     - 0.581 to 1.140 and railed
     - 0.869 to 0.901
   * - chf at the lock points (V)
     - 0.883 and 1.002 to 1.004
     - 0.573 to 1.258
   * - Tuned gain at the lock points (MHz/V)
     - 26.4 to 49.0
     - 44.1 to 49.8
   * - Bandwidth (MHz)
     - 1.266 to 2.209 at the points reached
     - 1.692 to 2.229
   * - Peaking (dB)
     - at most 1.06 at the points reached
     - at most 1.191

The first column comes from an earlier form of the same bench on the same design, which
also took an eight-point tuning curve with chf at its reset at each use condition; that
curve was dropped from the bench to keep its CPU time. The reach runs from 0.20 to 1.65 V of chf at each of the four use conditions, and the
settled input lies 1.3 to 10 mV from vmid across it. The path spans 30.65 MHz of the tank
at the settled input (the least of the four conditions), against 29.65 MHz that the step
(10.49 MHz), the drift both ways (-9.08 and +7.91 MHz with chf at its reset) and the supply
both ways (1.08 MHz each) need.

The rows service_vctrl_low, service_vctrl_high, service_bandwidth and service_peaking are
met at ss_hot in this run. The CI run at commit f1e49df gave the same figures at ss_hot
and met the four rows at tt and ff_cold too, with every target reached inside the path's
reach (lock points 0.817 to 0.901 V, bandwidth 1.692 to 2.229 MHz, peaking at most
1.191 dB at the three corners); the datasheet's section on use in service lists them. The
same runs read the fixed section's gates at the lock points, at most 1.509 V across their
oxide (row service_oxide).

What this attempt leaves open: the tracking loop is judged by its settled state, and no
run follows it in time; the noise runs hold track low; and make service-supply has not
been run with the path. signoff/pending lists the three.
