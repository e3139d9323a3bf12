.. ==============================================================================
.. datasheet.rst         ALDRA clock PLL datasheet
.. ==============================================================================

ALDRA 3.2 GHz clock PLL
=======================

1. Description
--------------

ALDRA is an integer-N PLL that makes the 3.2 GHz CK and DQS clock of a DDR PHY from a
100 MHz reference, on SKY130 at 1.8 V +-5 % and -40 to 125 C. Its oscillator is a push-push
LC VCO. A tailless cross-coupled NMOS/PMOS pair drives a 1.6 GHz tank, and the 3.2 GHz
second harmonic is taken at the coil's centre tap. The centre tap is AC-coupled into a
resistive-feedback inverter TIA and a two-stage CMOS buffer, which drive ck_out. A TSPC
divide-by-16 on one tank node closes the loop, and the other tank node carries a matched
dummy.

Every figure below names the run that made it and whether it comes from the schematic or
a model. No block is drawn yet, so no figure comes from an extracted layout.

2. Blocks
---------

The PLL is built of the following leaf cells, each an xschem schematic, and three SPICE
levels above them (spice/vco.spice, spice/divider.spice and spice/aldra.spice).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - vco_core
     - Tailless NMOS/PMOS cross-coupled pair, gm set by four source switches
   * - varactor
     - I-MOS nfet_01v8 in deep n-well, source, drain and p-well at vctrl, gates AC-coupled
       and biased at vvar
   * - cap_bank
     - Five-bit switched cap_mim_m3_1 bank
   * - coil
     - Model of the centre-tapped coil, two coupled pi halves, 2.0 nH and Q = 10 at 1.6 GHz
   * - tank_buf
     - Tank-node buffer into the divider, and the matched dummy on the other node
   * - tspc_div2
     - TSPC divide-by-2 stage, four of them in the divider
   * - pfd
     - Tri-state phase-frequency detector with a delayed reset
   * - charge_pump
     - Cascoded pump with a replica branch servoed to vctrl, hold switch to vmid
   * - loop_filter
     - R1 and C1 in series, C2 in parallel (res_high_po and cap_mim_m3_1)
   * - bias
     - Beta multiplier with start-up, Icp from a voltage across a res_high_po matched to
       R1, vmid, vvar from a varactor replica and the detector's vref
   * - amp_det
     - Tank amplitude detector against vref, amp_hi for the gm trim
   * - tia
     - Centre-tap coupling capacitor and resistive-feedback LVT inverter
   * - out_buffer
     - Two-stage CMOS buffer into ck_out

3. Ports
--------

The top level, subcircuit aldra, has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V +-5 %
   * - ref
     - in
     - 100 MHz reference
   * - bias_en, vco_en, cp_en
     - in
     - Enables of the bias, oscillator and pump, from the calibration logic
   * - hold
     - in
     - Holds vctrl at vmid during band search
   * - band0 to band4
     - in
     - Bank code
   * - gm0 to gm3
     - in
     - Core gm code
   * - ck_out
     - out
     - 3.2 GHz clock
   * - fb
     - out
     - Divided clock, 100 MHz in lock, to the PFD and the logic
   * - amp_hi
     - out
     - Tank amplitude above the detector's threshold

4. Loop
-------

The loop parameters are listed below. The varactor puts 4.37, 2.94 and 1.77 pF on vctrl at
0.4, 0.9 and 1.4 V (vco_cv bench, tt, schematic), far more than the 0.64 pF budgeted for all
of C2 (Design review, finding 4), so C1 was doubled to keep the peaking down. R1 stays a
string of three units of the bias cell's icp resistor, so Icp R1 moves only with the
supply.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Source
   * - Reference
     - 100 MHz
     -
   * - Division on the tank
     - 16
     - output = 32 x reference
   * - Icp
     - 213 uA at tt (170 at ss_hot, 278 at ff_cold)
     - bench pump, slope of net charge against offset, schematic
   * - R1
     - 19.5 kohm
     - 3 x 6.5 kohm res_high_po
   * - C1
     - 64 pF
     - 40 x 1.6 pF cap_mim_m3_1
   * - C2 drawn
     - 0.24 pF
     - the varactor and pump add 1.8 to 4.4 pF
   * - Kvco at the tank
     - 23 MHz/V at lock at tt
     - bench loop at tt, fit of transistor start runs, schematic

5. Varactor
-----------

The push-push relation of the specification, a2 = alpha K A^2 / (3 C_bias), was written
for an accumulation-mode varactor, whose C-V curve is smooth through zero bias. SKY130 has no such
device, so the varactor is an nfet_01v8 used as an inversion-mode MOS capacitor (I-MOS).
Its source, drain and p-well sit at vctrl inside a deep n-well, so the body effect does not
move its threshold, and its gates are AC-coupled to the tank through cap_mim_m3_1 and biased
at vvar from a replica in the bias cell. The coupling capacitor passes about 0.6 of the
tank swing. It was sized for a gate at or below 1.95 V at ff_cold with the largest gm
against a bench replica of vvar (Design failure notes, section 18). With vvar from the bias
cell the tuning bench shows 1.995 V (section 6.1). Two things change against the
accumulation form. The C-V curve has a sharp inversion knee, so Kvco peaks near vvar minus the threshold and falls away on either
side, and the whole channel capacitance hangs on vctrl, which the loop filter has to
absorb (section 4). The C-V fit and the a2 check against the tank bench wait for the tank
bench.

6. Results
----------

All figures in this section come from the schematics of the leaf cells at the three corners
of the specification (tt at 1.8 V and 27 C, ss_hot at 1.71 V and 125 C, ff_cold at 1.89 V
and -40 C), from `signoff sim signoff/aldra.toml BENCH --corner CORNER` runs of the benches
named, which are the runs that CI repeats.

6.1 Tuning
~~~~~~~~~~

The tuning bench runs the VCO level with its real loads (divider stage on ck, dummy on tn,
the detector inputs, the TIA and buffer on ct, vctrl through the loop filter and the pump
switched off, vvar and vmid from the bias cell) at each band with vctrl at 0.4 and 1.4 V,
then trims gm in the band nearest 1.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest output frequency (GHz)
     - 2.9034
     - 2.7442
     - 3.0735
   * - Highest output frequency (GHz)
     - 3.5035
     - 3.3303
     - 3.6858
   * - Least overlap of adjacent bands (%)
     - 55.6
     - 53.2
     - 56.7
   * - Kvco at the tank, vctrl 0.8 to 1.0 V (MHz/V)
     - 41.6
     - 34.9
     - 38.6
   * - vvar (V)
     - 1.407
     - 1.386
     - 1.423
   * - Highest varactor gate voltage (V)
     - 1.943
     - 1.872
     - 1.995
   * - a2 at the centre tap, trimmed gm (mV)
     - 33.3
     - 13.3
     - 37.0

Note that the varactor gate reaches 1.995 V at ff_cold with every band at the largest gm,
above the 1.95 V set by the design review (finding 8), and that a2 at ss_hot is under half of its 30 mV
budget. Both stand in signoff/pending.

.. figure:: plots/tuning.png

   Band ranges over vctrl 0.4 to 1.4 V (tuning bench, schematic).

6.2 Pump
~~~~~~~~

The pump bench drives the PFD from a reference driver and a TSPC stage, holds vctrl at 0.4,
0.9 and 1.4 V on the filter's own capacitors with the varactor on vctrl, and finds the
offset of zero net charge at each level from three offsets. Ten mismatch samples run at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Static phase error, worst level (ps)
     - 7.96
     - 7.86
     - 2.00
   * - Static phase error, 10 samples (ps)
     - 5.45 to 17.26
     -
     -
   * - Icp (uA)
     - 213.1
     - 169.5
     - 278.0
   * - Reset pulse (ps)
     - 144.5
     - 182.2
     - 108.7

The sign-off run notes that the pump bench's operating point converged only through
ngspice's transient fallback, so a node of the fixture may start unsettled. The five
settling cycles before the measured three are meant to absorb that, but it was not checked
node by node, and the item stands in signoff/pending.

The pump_rails bench starts vctrl at 0 V and at vdd, with the operating point solved there,
and times C1 back to vmid while the PFD asks to leave the rail. It took 1149 and 1097 ns at
tt, 1588 and 1344 ns at ss_hot, and 832 and 883 ns at ff_cold, so the replica servo does
not trap vctrl at either rail.

6.3 Closed loop
~~~~~~~~~~~~~~~

The whole transistor loop takes longer than 30 minutes of CPU at a corner (section 7), so
the loop bench uses the specification's two-run form at every corner. It first finds, on
transistors with the pump off, the band that calibration would pick (the preset and both
neighbours at vctrl = vmid), the lowest gm with 0.5 V peak on the tank, and vctrl at lock.
A quadratic f(vctrl) fitted to transistor runs about the lock point then drives a
behavioural oscillator and divider for the settling run, in which the PFD, pump, filter,
bias and varactor stay on transistors and the reference starts 1 ns late. The ten-cycle run
then starts the whole transistor loop at the preset with fb 100 ps ahead of the reference.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - Band, gm
     - 14, 1
     - 5, 2
     - 25, 1
     - start runs
   * - Kvco at the tank near lock (MHz/V)
     - 23.0
     - 23.5
     - 31.2
     - fit of start runs
   * - Locked (every fb edge of the last 20 cycles within 50 ps)
     - 1
     - 1
     - 1
     - settling run
   * - Largest phase error, last 20 cycles (ps)
     - 25.6
     - 7.5
     - -7.9
     - settling run
   * - Count of 16 tank cycles per fb cycle, correction of the right sign
     - 1, 1
     - 1, 1
     - 1, 1
     - ten-cycle run
   * - Power (mW)
     - 17.36
     - 14.39
     - 25.82
     - ten-cycle run
   * - Output frequency at ck_out (GHz)
     - 3.1987
     - 3.1854
     - 3.1965
     - ten-cycle run
   * - Smallest ck_out cycle, peak to peak (V)
     - 1.74
     - 0.72
     - 1.90
     - ten-cycle run
   * - a2 at the centre tap (mV)
     - 32.2
     - 11.2
     - 36.4
     - ten-cycle run

Kvco near lock is about 23 MHz/V at tt, well below the 40 MHz/V budgeted by the design review (finding 2), because the
loop locks at vctrl of about 0.7 V, below the varactor's steepest region. With the loop
parameters of section 4 the linear loop equations then give a bandwidth of about 1.3 MHz,
below the specification's 1.4 MHz. The bandwidth row waits for the model and stands in
signoff/pending. At ss_hot ck_out misses 20 % or 80 % of vdd on some cycles, and its
crossings of mid-supply skip cycles, so the frequency read there is low.

.. figure:: plots/lock_tt.png

   Lock transient of the settling run at tt (loop bench, fitted oscillator and dividers,
   other blocks schematic).

7. Runs outside CI
------------------

The whole transistor loop runs as a make target (`make loop-full CORNER=tt`), with the same
calibrated presets as the loop bench and every block on transistors through a 2.4 us run
from the 1 ns step. It is not part of CI, because it takes longer than 30 minutes of CPU.
Its results at tt are listed below, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - C1 = 64 pF
     - C1 = 32 pF, earlier
   * - CPU (min)
     - 48.4
     - 41.7
   * - Locked (every fb edge of the last 20 cycles within 50 ps)
     - 0
     - 0
   * - Largest phase error, last 20 cycles (ps)
     - 84.9
     - -59.3
   * - Largest overshoot of the phase error (ps)
     - 419
     -
   * - Power (mW)
     - 18.01
     - 18.01
   * - Output frequency at ck_out (GHz)
     - 3.2005
     -
   * - a2 at the centre tap (mV)
     - 32.3
     -

With C1 at 64 pF the loop was still settling at the end of the run: the phase error fell
from its 419 ps overshoot to 61 ps at the last edge. The settling run of the loop bench,
with the fitted oscillator and divider, overshoots by only about 135 ps at tt and stays
inside 50 ps from about 1.7 us. The fitted stand-in therefore does not hold the whole loop's
dynamics, and the lock rows rest on the specification's two-run form. Both points stand in
signoff/pending.

8. Open items
-------------

Every row of the specification that is not met, and every part not yet built, stands in
signoff/pending with its reason, and CI prints that list after each run.
