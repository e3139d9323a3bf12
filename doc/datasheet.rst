.. ==============================================================================
.. datasheet.rst         ALDRA clock PLL datasheet
.. ==============================================================================

ALDRA 3.2 GHz clock PLL
=======================

1. Description
--------------

ALDRA is an integer-N PLL that makes the 3.2 GHz CK and DQS clock of a DDR PHY from a 100
MHz reference, on SKY130 at 1.8 V +-5 % and -40 to 125 C. Its oscillator is a push-push LC
VCO. A tailless cross-coupled NMOS/PMOS pair drives a 1.6 GHz tank, and the 3.2 GHz second
harmonic is taken at the coil's centre tap. The centre tap is AC-coupled into a
resistive-feedback inverter TIA and a buffer of gain and shunt-feedback stages with a duty
loop, which drives ck_out. A TSPC divide-by-16 on one tank node closes the loop, and the
other tank node carries a matched dummy. Calibration logic on the reference clock starts
the blocks in order, picks the bank code by counting fb against the reference, trims the
core's gm against the amplitude detector and watches lock.

Every figure below names the run that made it and whether it comes from the schematic, an
extracted layout or the model. The capacitor bank, the block whose parasitics set the
frequency, is drawn, and every bench simulates its extracted netlist. The other blocks are
simulated as schematics.

The block diagram is at the head of the README.

2. Blocks
---------

The PLL is built of the following leaf cells, each an xschem schematic, three SPICE levels
above them (spice/vco.spice, spice/divider.spice and spice/aldra.spice) and the
calibration logic in rtl/.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - vco_core
     - Tailless LVT NMOS/PMOS cross-coupled pair, gm set by four binary source switches and
       an always-on start segment, each switch gated by en, with a source capacitor that
       returns the pair's even-harmonic current to the tank
   * - varactor
     - I-MOS nfet_01v8 in deep n-well, two tuned sections per side with gates 0.4 V apart,
       a fixed section for the second harmonic whose channel chf is a port driven by
       chf_track, tuned channel on vctrl through 440 ohm with a local RF return, gate bias
       low-passed near 10 kHz
   * - chf_track
     - Slow tracking path on the varactor's fixed section: a symmetric OTA of about 2 uS
       from vctrl against vmid drives chf while track is high, so vctrl stays near vmid as
       the die's temperature and supply move; while track is low chf resets to 0.82 of
       vvar_low through 147 kohm
   * - cap_bank
     - Five-bit switched cap_mim_m3_1 bank, off gates held at 0.55 vdd, drawn in Magic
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
       R1, a bandgap-style reference core for vmid, two replica loops for vvar_high and
       vvar_low, the detector's vref and chf_track's 10 uA
   * - amp_det
     - Tank amplitude detector against vref, clocked comparator and latch, amp_hi for the
       gm trim
   * - tia
     - Centre-tap coupling capacitor and resistive-feedback LVT inverter
   * - out_buffer
     - AC-coupled gain stages, each into a shunt-feedback stage, output stage into ck_out,
       and a duty loop that centres the crossing at vdd/2
   * - aldra_ctrl
     - Calibration, lock detection and registers (SystemVerilog, on the reference clock)

3. Ports
--------

The analog top level, subcircuit aldra, has the following ports.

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
     - Enables of the bias, oscillator and pump, from the calibration logic. vco_en gates
       every gm switch of the core, so the tank cannot run while it is low.
   * - hold
     - in
     - Holds vctrl at vmid during band search and after a loss of lock
   * - track
     - in
     - Lets chf_track move the varactor's fixed section; low, chf sits at its reset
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

The calibration logic, module aldra_ctrl, runs on ref and has the following ports. Its
outputs drive the analog inputs of the same names.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Reference clock, 100 MHz
   * - rst_n
     - in
     - Asynchronous reset, released in step with clk after two cycles
   * - fb, amp_hi
     - in
     - From the analog top level, synchronised inside
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - Register write port
   * - reg_rdata[7:0]
     - out
     - Register read data, one cycle after the address
   * - bias_en, vco_en, cp_en, hold
     - out
     - Enables and hold
   * - track
     - out
     - High one cycle after the pump comes on out of hold, and low in the cycle that
       hold or a pump disable arrives
   * - band[4:0], gm[3:0]
     - out
     - Bank and gm codes. gm is 0 whenever vco_en is low.
   * - cal_done, cal_fail
     - out
     - Calibration finished, or stopped with a cause in STATUS
   * - lock, lol
     - out
     - Lock after 16384 cycles with no change of the count difference, and loss of lock
       (sticky, cleared only in lock)

4. Registers
------------

The registers are eight bits wide. A write in the first two cycles after reset is lost,
because the reset is released in step with clk.

.. list-table::
   :header-rows: 1
   :widths: 8 20 10 62

   * - Address
     - Name
     - Reset
     - Fields
   * - 0x0
     - CONTROL
     - 0x1C
     - bit 0 start (self-clearing), bit 1 manual, bit 2 bias enable, bit 3 oscillator
       enable (while clear, gm is 0 and the sequence waits in START), bit 4 pump enable
   * - 0x1
     - BAND_MANUAL
     - 16
     - Bank code used in manual mode
   * - 0x2
     - GM_MANUAL
     - 15
     - gm code that manual mode walks to, one code every TRIM_WAIT + 2 cycles
   * - 0x3
     - GM_MARGIN
     - 3
     - Codes added to the code at which amp_hi falls
   * - 0x4
     - SEARCH_WINDOWS
     - 0xC8
     - bits 3:0 binary-search window, 2^n cycles; bits 7:4 neighbour window, 2^n cycles
       (at most 2^12)
   * - 0x5
     - LOCK_WINDOW
     - 14
     - Lock window, 2^n cycles (values under 14 act as 14, and over 15 as 15)
   * - 0x6
     - BAND_LIMIT
     - 22
     - Largest count error in the chosen band, in counts of the neighbour window, before
       calibration fails
   * - 0x7, 0x8
     - TRIM_WAIT
     - 32
     - Cycles waited after each gm step before amp_hi is read, and between the steps of a
       manual gm change or of a gm raise in lock
   * - 0x9, 0xA
     - HOLD_TIME
     - 4000
     - Cycles of hold after a slip or a manual change, and before a search from the band
   * - 0xB
     - STATUS
     - 0
     - bit 0 cal_done, bit 1 cal_fail, bit 2 lock, bit 3 lol (write 1 to clear, which acts
       only while lock is high), bits 6:4 fail cause (see below)
   * - 0xC, 0xD
     - BAND_USED, GM_USED
     - 16, 0
     - Codes in use (GM_USED reads the gm output, 0 while the oscillator is off)
   * - 0xE
     - BAND_ERROR
     - 0
     - Count error of the chosen band, in counts of the neighbour window
   * - 0xF
     - STATE
     - 0
     - State of the calibration sequence (0 BIAS, 1 START, 2 SEARCH, 3 COMPARE, 4 TRIM_DOWN,
       5 TRIM_UP, 6 TRACK, 7 HOLD, 8 FAIL)

A failed calibration leaves one of the following causes in STATUS bits 6:4.

.. list-table::
   :header-rows: 1
   :widths: 10 26 64

   * - Cause
     - Name
     - Condition
   * - 1
     - NO_AMPLITUDE
     - amp_hi has not risen 1024 cycles after the oscillator start at gm 15
   * - 2
     - AMPLITUDE_LOST
     - amp_hi stays low after the trim's margin while gm is raised up to 15
   * - 3
     - BAND_MISSED
     - The chosen band misses the target by more than BAND_LIMIT
   * - 4
     - AMPLITUDE_STUCK
     - The gm trim reaches gm 0 with amp_hi still high
   * - 5
     - OSCILLATOR_LOST
     - The oscillator is lost a third time with no lock in between
   * - 6
     - LOCK_UNHELD
     - The loop slips a second time in the band that a second search from a slipping band
       has left it in, with no lock since the first search

5. Calibration
--------------

After reset the logic holds vctrl at vmid, keeps the oscillator off with gm at 0, and
waits 200 cycles for the bias. It then enables the oscillator at band 16 and gm 15, and
fails if amp_hi has not risen within 1024 cycles. The band search also waits until
GATE_CYCLES = 16384 cycles (164 us) have passed since bias_en rose, because the varactor's
gate bias settles through a low-pass near 10 kHz (section 7) and until it has settled the
tank sits off its final frequency. The tank bench's gate_settle_us, the time from the end
of a 1 us supply ramp until every gate node stays within 1 mV of its operating point (about
40 kHz at the output for all gates together, against band steps of over 10 MHz), is 101.7, 120.7
and 85.4 us at tt, ss_hot and ff_cold (CI run at commit c735546, schematic) and at most
120.5 us at the four crossings (make crossings at commit c735546), so the wait leaves
at least 43 us. The count runs from bias_en in every state, so the bias and oscillator
start overlap it, and a restart with the bias on does not wait again. A manual start
does not wait for it. The band is found by a binary search on
256-cycle counts of fb against the reference. The result is then compared on 4096-cycle
counts with the neighbour on the side of its error, because only a band on that side can
lie nearer the target. The comparison walks on in that direction while each band reads
nearer than the last and its error keeps its sign, so after the binary search it ends
after one neighbour. The gm trim steps the code down one at a time, waiting TRIM_WAIT
cycles after each step, until amp_hi falls, then raises it by GM_MARGIN codes. amp_hi must
be high at the final code, or calibration fails. The comparison is then repeated at the
trimmed gm, because the tank moves with gm. The logic finally releases hold and enables
the pump.

In manual mode the band is applied at once, but gm moves one code every TRIM_WAIT + 2
cycles toward GM_MANUAL, because a jump of many codes down can stop the tank. A manual
start also begins at gm 15 and walks down once amp_hi has risen. Hold lasts until
HOLD_TIME after the last band change and the end of the walk.

The neighbour window is long enough to order two bands whose distances to the target
differ by 0.1 of a band step. A 10 MHz step at the tank is 25.6 counts of the 4096-cycle
window, so 0.1 step is 2.56 counts, more than the two counts by which the rounding of two
readings can move their difference. BAND_LIMIT's 22 counts are half the span of 1.75
steps.

The defaults were set from the transistor benches. amp_det's worst falling settling time
is 21.5 ns (2.2 reference cycles) at ss_hot, 16.5 ns at tt and 13.9 ns at ff_cold (amp_det
bench, schematic), so TRIM_WAIT's 32 cycles leave a wide margin. GM_MARGIN = 3 keeps
amp_hi high for a part trimmed at -40 C and 1.89 V and run at 125 C and 1.71 V at every
corner, where a margin of 2 left amp_hi low at tt and ss_hot (section 10.7). C1
returns to vmid within 10 mV through the hold switch in 16.6 and 18.8 us from the low and
high rail at tt, 23.3 and 25.0 us at ss_hot and 11.8 and 13.4 us at ff_cold (make
hold-release, schematic), so HOLD_TIME is 4000 cycles.

5.1 Lock and recovery
~~~~~~~~~~~~~~~~~~~~~

Lock is asserted after 2^LOCK_WINDOW reference cycles, 16384 by default, with no change
of the count difference between ref and fb. A loop 61 ppm off its target slips a cycle
once in 16384 cycles, so a loop that will slip does not show lock. In lock any change of
the count difference is a slip. Lock then falls and lol is set in the same cycle, hold is
asserted for HOLD_TIME cycles, which must outlast C1's return to vmid through the hold
switch from either rail, and the pump is then enabled again. A manual band or gm change
goes through the same hold without setting lol.

In the automatic sequence the loop has ACQUIRE_CYCLES = 1024 cycles (10 us) after each
hold release to pull in, after which a change of the count difference is a slip even
before lock. The second slip in a band with no lock between shows that the loop cannot
hold that band, for example because the tank has drifted past the reach of vctrl. The
logic then holds vctrl at vmid for HOLD_TIME and searches again from that band, with
cal_done low, by the same walk on 4096-cycle counts. The loop runs on in the band where
the walk ends. A lock clears the count of these searches. A slip that would start a third
search with no lock between ends in FAIL with cause 6, because no band within the walk's
reach then holds the loop, and a search whose band misses the target by more than
BAND_LIMIT ends in FAIL with cause 3. In manual mode a change of the count difference
before lock only restarts the window, and no search is made. lol stays set until lock
returns, so a write of 1 to STATUS bit 3 clears it only while lock is high.

5.2 Oscillator watch
~~~~~~~~~~~~~~~~~~~~

In TRACK, amp_hi low for 256 cycles in automatic mode raises gm by one code, and again
every TRIM_WAIT + 2 cycles while amp_hi stays low, with no hold and no lol and with lock
left as the count difference has it. A part trimmed cool and used hot at the low supply
can settle just under the detector's threshold with its tank still running (section
10.7), and a restart would cost it the clock for about 150 us. The raised code stays until
the next calibration. If amp_hi is still low a trim wait after gm has reached 15,
calibration starts again from the oscillator's start at gm 15 with lol set. The same
restart follows when fb does not advance for 16 cycles in TRACK or HOLD, and when amp_hi
stays low for 256 cycles in HOLD. amp_hi is not watched in manual mode, because a manual
gm may sit under the threshold on purpose. The count of these restarts is cleared when
lock is asserted, and a third loss with no lock in between ends in FAIL with cause 5.
Clearing the oscillator enable sends the sequence back to START, where it waits with gm
at 0 until the enable is set again.

5.3 Timing
~~~~~~~~~~

The times below come from the logic bench of the CI run at commit f989ccb, whose loop
model has the blocks bench's pump and filter at tt (model). With a band centre on the
target, cal_done is set 26351 reference cycles (264 us) after reset, of which the gate wait
takes the first 16384 and the first hold 4000, and lock follows 16398 cycles later, so the
loop shows lock 42749 cycles (427 us) after reset. With the target 0.45 of a band step
from a centre, cal_done comes after 34577 cycles (346 us), because each pass then measures
a neighbour as well, and lock follows 16384 cycles later. Both trims end at gm 8. After a
slip or a manual change, lock follows the hold release by 16384 cycles (164 us) where the
loop pulls in without a change of the count difference. After the change back from band
14 to band 13 in case manual_band the count difference changed during the pull-in, which
restarts the window, and lock came 16425 cycles after the release.

With the tank drifting 1 % down over 1 ms in lock (case drift_down), lock holds until the
loop rails with vctrl at 1.692 V, 1022 us into the drift. The logic then holds, searches
from band 13 and shows lock in band 11 1438 us into the drift, 416 us after the first
loss. Drifting 1.5 % back up (case drift_back), band 11 rails at 0.049 V 709 us into the
second drift, and lock returns in band 14 423 us later. A loop that no band holds (case
no_band_holds) ends in FAIL with cause 6 after two searches. The amplitude falling to 0.6
of its trimmed value in lock raises gm from 8 to 13 in 406 cycles (case amplitude_lock),
with lock held throughout.

5.4 Detector threshold
~~~~~~~~~~~~~~~~~~~~~~

amp_det compares the tank's peak with vref, which the bias cell makes at vdd/2 + 0.5 V,
about its own mid-supply point rather than vmid. Its threshold is therefore vref less its
own mid point and does not move with vmid. In the output bench's ten mismatch samples at
tt of the CI run at commit 7952de6 (schematic cells, bank extracted), vmid over the output
window spread from 0.770 to 0.902 V, while the threshold, read from each trim run's
operating point, stayed within 0.4992 to 0.5048 V (sigma 1.9 mV). Every sample trimmed to
gm 3 with amp_hi falling at gm 1, and the trimmed amplitude was 0.645 to 0.652 V peak with
every ck_out cycle at full swing. The detector's own mid point therefore serves, and it is
kept. The operating-point figures leave out offsets of the detector's source followers
under mismatch, which the trimmed codes and amplitudes above include.

6. Loop
-------

The loop parameters are listed below. The varactor puts 5.8 to 7.5 pF on vctrl, a plain
capacitance to beyond 20 MHz (tank and blocks benches), so the filter has no drawn C2. R1
is built of the bias cell's icp resistor unit, so Icp R1 moves only with the supply
(Design review, finding 3).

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
   * - Icp at DC
     - 345 uA at tt (281 at ss_hot, 429 at ff_cold)
     - blocks bench, pump fixtures (CI run at c735546)
   * - Icp over +-80 ps of phase error
     - 385 uA at tt (312 at ss_hot, 487 at ff_cold)
     - blocks bench, charge per phase error in the ripple runs (CI run at c735546)
   * - R1
     - 9.75 kohm
     - one 6.5 kohm res_high_po unit and two in parallel
   * - C1
     - 128 pF
     - 80 cap_mim_m3_1 units
   * - C on vctrl
     - 5.8 pF at tt (7.5 at ss_hot, 6.4 at ff_cold)
     - blocks bench, AC run from 100 kHz to 1 GHz (CI run at c735546)
   * - Kvco at the tank over the lock window
     - 41.8 to 44.4 MHz/V at tt (41.3 to 45.5 at ss_hot, 38.3 to 40.8 at ff_cold)
     - tank bench, vvar settled, bank extracted (CI run at c735546)

Within a few picoseconds of lock the pump's charge per phase error is steeper than this
chord, so the loop's small-signal bandwidth lies above the model's figures.

7. Varactor
-----------

The push-push relation of the specification, a2 = alpha K A^2 / (3 C_bias), was written
for an accumulation-mode varactor, whose C-V curve is smooth through zero bias. SKY130 has
no such device, so the varactor is an nfet_01v8 used as an inversion-mode MOS capacitor
(I-MOS). Its source, drain and p-well sit on the channel node inside a deep n-well, so the
body effect does not move its threshold, and its gates are AC-coupled to the tank through
cap_mim_m3_1 and biased from the bias cell.

Three things changed against the accumulation form. A single I-MOS section has a sharp
inversion knee, so its Kvco peaks near one vctrl and falls away on either side. Each side
therefore holds two tuned sections whose gates sit 0.4 V apart (vvar_high and vvar_low),
and their slopes overlap into a Kvco of 38.3 to 45.5 MHz/V over every corner's lock window
(tank bench in the CI run at commit c735546, bank extracted). The gate bias comes from two
low-impedance replica loops, because a high-impedance bias moved with the tank's start
(Design review, finding 15). And the channel is tied to vctrl through 440 ohm with a local RF return, so the loop
sees the varactor as a plain capacitance up to beyond 20 MHz and the tank's common mode
stays off vctrl (findings 16 and 17).

The replica loops carry the noise of the bias core to the gates with tens of megahertz of
bandwidth, and in the CI run at commit 9dfe059 that noise made 98 to 99 % of a jitter of
2.0 to 3.1 ps (Design review, finding 23). Each gate bias node (the upper and lower tuned
sections and the fixed section) is therefore fed from its replica through 130 kohm of
res_high_po into about 100 pF, 20 pF of cap_mim_m3_1 over an 80 pF nfet_01v8 MOS
capacitor, a corner near 10 kHz that lies far under the loop bandwidth. The fixed
section's channel chf has the same 100 pF, fed in hold from a tap at 0.82 of vvar_low
through 147 kohm (section 10.2). The filter is
about 0.037 mm2. res_xhigh_po would be smaller, but its model carries no thermal noise in
ngspice, so the budget could not count it. The filter resistors' own noise is in the
budget as its own source. The gates reach the tank through 1.9 kohm of res_high_po
(W 1.41 um, L 7 um) each, where they had 314 ohm, which took the gate network's loss at
1.6 GHz from about 1.1 mS to 0.22 to 0.28 mS (finding 24). The 100 pF holds the gates
against the channel: a 50 mV step of vctrl reaches them at 0.9 to 1.7 % (Design failure
notes, note 73), and the tank bench's step gain is within 0.9 % of the static Kvco at the
three corners (row step_gain). The filter carries only leakage, so the tuning gates sit
within 0.001 mV of vvar_high and vvar_low (tank bench figure gate_shift_mv, a run with the
tank nodes held at mid-supply). Before chf_track the fixed section's channel sat within
1.3 mV of vvar_low through its own 130 kohm; it now sits on the tap, whose 147 kohm carries
the channel's leakage, and channel_shift_mv reads chf against the tap across the switch. The gates take 85 to 121 us to settle after the supply ramp,
which the calibration waits for (section 5). Figures of this paragraph without a run
named come from the CI run at commit c735546 (schematic, bank extracted).

A fixed section, its gate 0.6 V above its channel at chf's reset, adds to a2 and not to
Kvco. The a2
relation does not hold for this oscillator: the tank bench finds a2 off the relation's
value by 187, 59 and 378 % at tt, ss_hot and ff_cold (CI run at commit c735546, bank
extracted). Most of the second harmonic comes from the tailless
pair's own current, which the relation leaves out, and three attempts to bring the
varactor's share to the relation are recorded (row a2_relation, doc/attempts/).

8. Capacitor bank
-----------------

The bank sets the tank's band. It holds a fixed pair of cap_mim_m3_1 capacitors (30 x 23.25
um, one from tp to tn and one from tn to tp) and five binary bits of 1 to 16 units on
each side (7.5 x 7.5 um), the two sides of a bit in series through one nfet switch. An off
switch has both nodes held at vdd through about 57 kohm of res_high_po (0.35 x 60 um) and
its gate at voff (0.55 vdd), and
an on switch has its nodes at von (0.06 vdd) and its gate at vdd, so that no gate oxide sees
more than the supply plus the tank's swing. Codes 0 to 31 add capacitance in equal steps,
so the highest code gives the lowest band.

8.1 Layout
~~~~~~~~~~

The bank is drawn in Magic by layout/cap_bank.tcl and is 113.2 x 249.3 um (28,233 um2).
The tp units fill the left half of the unit array and the tn units the right half as its
mirror image, with the switches on the centre line between them. Bit 4 takes rows 0, 2, 5
and 7 of the eight rows, bit 3 rows 1 and 6, and bits 0 to 2 share rows 3 and 4, so the
centroid of every bit lies on the middle of the array. Every unit has its own two-finger
switch slice and its own via, so the routing adds the same share to every unit, and every
second slice of a bit is turned round, so that the sa and sb nets of a bit carry the same
junction area. The fixed capacitors are placed above the array, and the drivers, bias
resistors, gate-hold capacitors and the voff and von string below it. Each port is
labelled on metal in the top cell, and so are the inner nets g0 to g4, sa0 to sa4 and sb0
to sb4, which the tank and tuning benches probe.

.. image:: plots/cap_bank_layout.png
   :width: 50 %

The plot is drawn from the layout by `make layout-plot`.

The sign-off's extraction of the layout finds 1317 fF of wiring capacitance (CI run at
commit 5caf37e, `signoff run signoff/cap_bank.toml`). Most of it lies between the met4
sheets of tp and tn (126 fF in the benches' extraction) and between each sheet and the
bottom plates of its own units, which adds to the units in proportion. Magic's flat
extraction gives one transistor a finger and one capacitor a unit, so the benches simulate
the same capacitance extraction of the layout with the fingers and units that lie in
parallel merged (layout/cap_bank_extract.tcl and python/aldra/netmerge.py). The sign-off
takes it as the bank's extracted view, because it matches the schematic and holds Magic's
capacitance. One run of the tuning bench's deck for band 0 at ss_hot and vctrl 1.4 V gives
3.34200 GHz and 0.6718 V of tank swing with either netlist, and takes 3.3 s of CPU with
the merged netlist against 4.5 s with the flat one (outside CI, commit 7952de6).

8.2 Bank bench
~~~~~~~~~~~~~~

The bank bench drives tp and tn differentially at 1.6 GHz about the tank's common mode,
with the code inputs behind 1 kohm, and takes the differential capacitance and parallel
resistance at each of the 32 codes. The table gives its figures on the extracted bank in
the CI run at commit 5caf37e, and on the schematic at tt (`signoff sim
signoff/cap_bank.toml bank --schematic` at commit 865a96b, whose bank is the same, outside
CI).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - tt, schematic
   * - Largest step deviation (LSB)
     - 0.130
     - 0.119
     - 0.142
     - 0.048
   * - Mean step (fF)
     - 55.8
     - 63.5
     - 48.5
     - 56.0
   * - Capacitance at code 0 (fF)
     - 3146
     - 3502
     - 2809
     - 2895
   * - Capacitance at code 31 (fF)
     - 4876
     - 5471
     - 4312
     - 4630
   * - Parallel resistance at code 0 (ohm)
     - 29830
     - 34050
     - 26190
     - 24920
   * - Parallel resistance at code 31 (ohm)
     - 1043
     - 555
     - 2072
     - 994

Row bank_step is met at every corner with at most 0.142 LSB against 0.2 LSB. The steps
alternate about the mean with the low bits, because the wiring between the sa and sb nets
of neighbouring bits couples an off bit to its on neighbours, which the schematic does not
hold. At the top code the bank's switches put 555 ohm across the tank at ss_hot, against
about 200 ohm for the coil alone, so the lowest bands at ss_hot have the least swing. At
code 0 the loss is that of the off bits, whose switch nodes load the tank through their
hold resistors, and each bit that turns on trades its hold resistors' share for its
switch's.

8.3 Band edges on the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn bank adds about 0.26 pF of differential capacitance to every code, so the fixed
capacitors are sized for the extracted layout and for chf at its reset, 0.2 V under
vvar_low (Design failure notes, notes 58 and 87). The table compares the tuning bench on
the schematic bank (`signoff sim signoff/aldra.toml tuning --schematic` at commit
865a96b, outside CI) with the same bench on the extracted bank in the CI run at commit
5caf37e, whose bank is the same. Each band edge is the frequency at vctrl 0.4 or 1.4 V
with gm 15.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest output, schematic bank (GHz)
     - 2.9265
     - 2.7795
     - 3.0778
   * - Lowest output, extracted bank (GHz)
     - 2.8666
     - 2.7266
     - 3.0086
   * - Highest output, schematic bank (GHz)
     - 3.5582
     - 3.4110
     - 3.7096
   * - Highest output, extracted bank (GHz)
     - 3.4512
     - 3.3156
     - 3.5900
   * - Shift of the 64 band edges at the tank (MHz)
     - -30 to -53
     - -26 to -48
     - -35 to -60
   * - the same (%)
     - -2.0 to -3.0
     - -1.9 to -2.8
     - -2.3 to -3.2

The tuning bench on the extracted bank also covers the range at the crossings of the
specified ranges (make crossings at commit 865a96b, outside CI): 2.7360 to 3.3355 GHz at
ss_cold, 3.0161 to 3.5931 GHz at ff_hot_low, 3.0295 to 3.6173 GHz at ss_hot_passives_low
and 2.7161 to 3.2914 GHz at ff_cold_passives_high, with at least 58.2 % overlap and at
most 1.905 V across an oxide. The top of the range is closest to its limit at
ff_cold_passives_high, with the passives high and the widest swing at gm 15, so that
crossing's row range_high runs in CI in a configuration of its own,
signoff/range_crossing.toml (3.2914 GHz in the CI run at commit 5caf37e). There the tuning
bench's time step halved moves band 0's top by +2.3 MHz at the output, and a run twice as
long by -0.7 MHz, against 11.4 MHz to spare (runs of band 0 and band 31 alone, outside CI
at commit 739608d, whose bank is the same).

The range should also hold if the tank's capacitance outside the bank moves. That
capacitance (core, varactor, buffers, loads and wires) is 0.94 to 0.99 pF at vctrl 1.4 V
and 1.12 to 1.23 pF at 0.4 V over the corners and crossings below, from AC runs at 1.6 GHz
of the oscillator fixture at gm 15 with the bank taken out and the coil replaced by 1 uH.
Runs of the tuning bench's deck with 10 % of it added between tp and tn in band 0 at
1.4 V, and taken away in band 31 at 0.4 V, give the band edges listed below (outside CI,
commit 865a96b, bank extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Case
     - As built (GHz)
     - Capacitance moved 10 % (GHz)
   * - Highest output, ss_hot
     - 3.3156
     - 3.2807
   * - Highest output, ff_cold_passives_high
     - 3.2914
     - 3.2567
   * - Lowest output, ff_cold
     - 3.0086
     - 3.0403
   * - Lowest output, ff_hot_low
     - 3.0161
     - 3.0476
   * - Lowest output, ss_hot_passives_low
     - 3.0295
     - 3.0613

The bottom of the range holds with 1.9 % or more to spare. The top holds at ss_hot with
0.7 MHz to spare, and at ff_cold_passives_high it falls 23 MHz under 3.28 GHz, so the
range there holds only a rise of the outside capacitance of about 3 %. Raising the bands
further moves every lock band a code higher into the bank's loss (Design failure notes,
note 87), and the shortfall stands in signoff/pending as range_margin.

9. Results
----------

The tables of sections 9.1 and 9.4 come from the CI run of `signoff run
signoff/aldra.toml` on a fresh clone at commit 49b3b61, with GM_MARGIN 3 and chf_track.
They equal those of the CI run at commit 5caf37e, which has the same design, except the
flow's rows, which that run did not measure (Design failure notes, note 88), and five
figures at ff_cold that move between runs of one design (bandwidth, peaking, jitter,
step_gain and model_match, signoff/pending, run_repeatability). The other figures of this
section come from the CI run at commit c735546, with GM_MARGIN 2, unless a run is named
beside them. Both runs have the capacitor bank extracted from its layout and every other
leaf cell simulated from its schematic, at the three corners of the specification (tt at
1.8 V and 27 C, ss_hot at 1.71 V and 125 C with the passives high, ff_cold at 1.89 V and
-40 C with the passives low). The mismatch samples run at tt with fixed seeds. Random
jitter is an estimate from device noise (.noise) and simulated sensitivities, because the
transient runs are noiseless, and the reference is an assumed crystal oscillator.

9.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows and their figures are listed below. Rows that are not met stand in
signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 28 18 16 13 13 12

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - range_low
     - at most 3.12 GHz
     - 2.867
     - 2.727
     - 3.009
     - tuning
   * - range_high
     - at least 3.28 GHz
     - 3.451
     - 3.316
     - 3.59
     - tuning
   * - band_overlap
     - at least 30 %
     - 62.9
     - 62.1
     - 63.7
     - tuning
   * - ref_spur
     - at most -42 dBc
     - -80.94
     - -83.05
     - -84.12
     - blocks
   * - ref_spur_stretch
     - at most -45 dBc (stretch)
     - -80.94
     - -83.05
     - -84.12
     - blocks
   * - fundamental
     - at most -25 dBc
     - -60.47 to -42.41 in 10 samples
     - not run there
     - not run there
     - output
   * - fundamental_corners
     - at most -25 dBc
     - -52.22
     - -45.03
     - -52.38
     - output
   * - duty
     - at least 46 and at most 54 %
     - 49.83 to 50.5 in 10 samples
     - not run there
     - not run there
     - output
   * - duty_corners
     - at least 46 and at most 54 %
     - 50.07
     - 50.3
     - 48.96
     - output
   * - static_phase
     - at most 20 ps
     - 1.338 to 20.37 in 10 samples
     - not run there
     - not run there
     - pump
   * - static_phase_corners
     - at most 20 ps
     - 4.57
     - 5.566
     - 1.517
     - pump
   * - bandwidth
     - at least 1.4 and at most 2.6 MHz
     - 2.251
     - 2.061
     - 2.127
     - blocks
   * - peaking
     - at most 1.5 dB
     - 0.937
     - 1.254
     - 1.15
     - blocks
   * - jitter
     - at most 1.5 ps
     - 0.3477
     - 0.3881
     - 0.3394
     - blocks
   * - jitter_stretch
     - at most 1.1 ps (stretch)
     - 0.3477
     - 0.3881
     - 0.3394
     - blocks
   * - lock_typical
     - at least 1
     - 1
     - not run there
     - not run there
     - loop
   * - lock
     - at least 1
     - 1
     - 1
     - 1
     - loop
   * - model_match
     - at most 20 %
     - 12.79
     - 17.71
     - 10.12
     - loop
   * - power
     - at most 36 mW
     - 27.53
     - not run there
     - not run there
     - loop
   * - a2_relation
     - at most 25 %
     - 144.3
     - 47.7
     - 268.5
     - tank
   * - logic_failures
     - at most 0
     - 0
     - not run there
     - not run there
     - logic
   * - reset_unknowns
     - at most 0
     - 0
     - not run there
     - not run there
     - logic
   * - flow_period
     - at most 10 ns
     - 10
     - not run there
     - not run there
     - flow
   * - flow_derate
     - at least 5 %
     - 5
     - not run there
     - not run there
     - flow
   * - flow_setup_slow
     - at least 0 ns
     - 0.373
     - not run there
     - not run there
     - flow
   * - flow_hold_slow
     - at least 0 ns
     - 0.481
     - not run there
     - not run there
     - flow
   * - flow_setup_fast
     - at least 0 ns
     - 3.64
     - not run there
     - not run there
     - flow
   * - flow_hold_fast
     - at least 0 ns
     - 0.15
     - not run there
     - not run there
     - flow
   * - flow_route_violations
     - at most 0
     - 0
     - not run there
     - not run there
     - flow
   * - flow_antenna_violations
     - at most 0
     - 0
     - not run there
     - not run there
     - flow
   * - rail_recovery_low
     - at most 3000 ns
     - 1229
     - 1682
     - 871.7
     - pump_rails_low
   * - rail_recovery_high
     - at most 3000 ns
     - 1165
     - 1456
     - 935.7
     - pump_rails_high
   * - oxide
     - at most 1.95 V
     - 1.813
     - 1.723
     - 1.908
     - tuning
   * - start_margin
     - at least 2
     - 3.061
     - 2.376
     - 4.013
     - tank
   * - bias_start
     - at most 3 us
     - 1.86
     - 2.03
     - 1.81
     - tank
   * - step_gain
     - at least 0.97
     - 1.007
     - 1
     - 0.987
     - tank
   * - out_swing
     - at least 1
     - 1
     - 1
     - 1
     - loop
   * - out_frequency
     - at least 3.15 and at most 3.25 GHz
     - 3.198
     - 3.198
     - 3.198
     - loop
   * - out_swing_trimmed
     - at least 1
     - 1
     - 1
     - 1
     - output
   * - out_swing_trimmed_mismatch
     - at least 1
     - 1 to 1 in 10 samples
     - not run there
     - not run there
     - output
   * - hot_after_cold_out_swing
     - at least 1
     - 1
     - 1
     - 1
     - output
   * - hot_after_cold_fundamental
     - at most -25 dBc
     - -55.01
     - -45.74
     - -61.79
     - output
   * - hot_after_cold_trimmed
     - at least 1
     - 1
     - 1
     - 1
     - output
   * - vco_disabled
     - at most 5 mV
     - 0
     - 0
     - 0
     - tank
   * - gm_walk
     - at least 1
     - 1
     - 1
     - 1
     - output
   * - hot_after_cold_amp_hi
     - at least 1
     - 1
     - 1
     - 1
     - output
   * - service_vctrl_low
     - at least 0.45 V
     - 0.8424
     - 0.8691
     - 0.8167
     - service
   * - service_vctrl_high
     - at most 1.35 V
     - 0.8795
     - 0.9011
     - 0.8553
     - service
   * - service_bandwidth
     - at least 1.4 and at most 2.6 MHz
     - 2.217
     - 2.23
     - 2.147
     - service
   * - service_peaking
     - at most 1.5 dB
     - 1.044
     - 1.19
     - 1.056
     - service
   * - service_oxide
     - at most 1.95 V
     - 1.476
     - 1.508
     - 1.384
     - service

static_phase and a2_relation stand in signoff/pending. The hot-after-cold rows trim at
-40 C and 1.89 V and run at 125 C and 1.71 V, and the service rows, which judge the lock
points with chf_track in service, are described in section 10. The bank's fixed
capacitors are sized for chf at its reset (section 8.3).

9.2 Tank and tuning
~~~~~~~~~~~~~~~~~~~

The tuning bench sweeps every band at vctrl 0.4 and 1.4 V with gm 15. The tank bench runs
the lock band at the trimmed gm with vvar settled, and takes the C-V fit, Kvco over the
lock window, a2 at three gm codes and two vctrl values, and the bias figures. Its enable
run (benches/vco_off.sp) ramps the supply with every gm input high and vco_en low, and
again with vco_en high as a control, and measures the tank's differential swing over the
last 5 ns up to 50 ns after the ramp (row vco_disabled).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest output (GHz)
     - 2.864
     - 2.726
     - 3.006
   * - Highest output (GHz)
     - 3.446
     - 3.310
     - 3.584
   * - Least band overlap (%)
     - 63.6
     - 62.6
     - 64.2
   * - Largest oxide voltage, band sweep (V)
     - 1.814
     - 1.720
     - 1.909
   * - CPU (min)
     - 3.3
     - 3.2
     - 4.1

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Kvco over the lock window, least (MHz/V)
     - 41.8
     - 41.3
     - 38.3
   * - Kvco over the lock window, most (MHz/V)
     - 44.4
     - 45.5
     - 40.8
   * - a2 at the centre tap, trimmed gm (mV)
     - 26.6
     - 29.5
     - 21.1
   * - a2 against the push-push relation (%)
     - 187.2
     - 58.9
     - 377.5
   * - C_bias from the AC run (pF)
     - 2.57
     - 2.51
     - 2.52
   * - Capacitance on vctrl at vmid (pF)
     - 6.70
     - 7.17
     - 6.26
   * - vctrl plain capacitance up to (MHz)
     - 18.2
     - 16.6
     - 20.4
   * - vvar dip when the tank starts (mV)
     - 0.00
     - 0.00
     - 0.00
   * - vvar settling after the tank starts (ns)
     - 0.0
     - 0.0
     - 0.0
   * - vvar move for a 5 % supply step (mV)
     - 1.20
     - 1.54
     - 1.12
   * - vmid (V)
     - 0.8598
     - 0.8585
     - 0.8492
   * - Bias start-up from the start of the 1 us supply ramp (us)
     - 1.86
     - 2.04
     - 1.81
   * - 3.2 GHz ripple on vctrl, peak to peak (mV)
     - 1.13
     - 1.28
     - 3.20
   * - Largest voltage across a 1.8 V oxide, gm 15 (V)
     - 1.806
     - 1.715
     - 1.895
   * - Frequency step, 98 % settled (ns)
     - 76.5
     - 81.2
     - 82.0
   * - Tank swing 50 ns after the supply ramp, vco_en low, gm 15 (mV)
     - 0.000
     - 0.000
     - 0.000
   * - the same, vco_en high (mV)
     - 3134.1
     - 2599.8
     - 3561.7
   * - Gain of a 50 mV vctrl step against the static Kvco
     - 1.0089
     - 1.0053
     - 1.0008
   * - Gate bias settling after the supply ramp, within 1 mV (us)
     - 101.7
     - 120.7
     - 85.4
   * - Supply pushing at the tank (MHz/V)
     - -40.8
     - -32.9
     - -41.5
   * - Coil loss at 1.6 GHz (mS)
     - 4.908
     - 4.883
     - 4.898
   * - Bank loss, lock band (mS)
     - 0.437
     - 0.313
     - 0.379
   * - Varactor loss (mS)
     - 0.293
     - 0.260
     - 0.326
   * - Varactor gate network loss (mS)
     - 0.251
     - 0.225
     - 0.278
   * - Added loss, share of the coil's (%)
     - 14.9
     - 11.7
     - 14.4
   * - Pair's negative conductance at gm 15 (mS)
     - 17.13
     - 12.82
     - 22.24
   * - Start margin, lock band
     - 3.04
     - 2.35
     - 3.97
   * - Start margin, band 31
     - 2.78
     - 1.84
     - 3.90
   * - CPU (min)
     - 7.0
     - 6.7
     - 7.5

The tank's loss at 1.6 GHz comes from an AC run of the lock band at gm 15 (benches/
tank_loss.sp): the coil, the bank and the varactor each on tank nodes of its own, driven
differentially at the tank's DC point, with the varactor's gates biased by the bias cell;
the gate network's share is the power in the gate resistors. The pair's small-signal negative
conductance comes from an AC run of the core at the same point (benches/core_gneg.sp), and
the start margin is its ratio to the whole loss; row start_margin asks for 2 in the lock
band. In band 31, where the bank's switches add the most loss, the margin is 2.78, 1.85 and
3.90 at tt, ss_hot and ff_cold, so at ss_hot it is under 2 there. The negative
conductance still exceeds the loss there, and the tank oscillates in every band at gm 15
at every corner in the tuning bench, which starts each band with a kick; the shortfall
stands in signoff/pending as start_margin_top_band. The network of the varactor's gates,
the bank and the varactor add 14.9, 11.7 and 14.4 % to the coil's loss, against a budget
of 10 % (tank_loss in signoff/pending). The bank's switches give the largest share, 0.44
of the 0.98 mS at tt.

The pushing is the tank's frequency change between two runs at the supply less and more
30 mV, at the lock band and trimmed gm with vctrl held at vmid, and with the bias cell and
every control input on the same supply as the core (benches/vco_push.sp).

.. figure:: plots/tuning.png

   Band ranges over vctrl 0.4 to 1.4 V at the three corners, drawn by
   benches/plot_tuning.py from the tuning bench's logs of make -j3 plots at commit
   865a96b, outside CI (bank extracted, other cells schematic), whose band edges equal
   those of the CI run at commit 5caf37e.

9.3 Pump and loop dynamics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench holds vctrl at 0.4, 0.9 and 1.4 V and finds the offset of zero net charge
at each. The up and down mismatch of Icp is measured by the blocks bench at the lock
points. Up to the CI run at commit f519e5b the pump deck also carried a mismatch fixture
(a second bias cell and pump with both switches on), which gave a worst mismatch over the
three levels of 0.061, 2.441 and 0.041 % at tt, ss_hot and ff_cold. It was taken out for
CI time, since it held about a third of the deck's devices and fed no row. The blocks
bench measures every block at the corner, fits the filter to an AC run of vctrl, runs the
SystemVerilog model at both ends of the lock window and the middle, and feeds the Python
noise budget.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Static phase error, worst level (ps)
     - 4.57
     - 5.57
     - 1.52
   * - Icp from the charge slope (uA)
     - 415.8
     - 349.6
     - 524.8
   * - Reset pulse (ps)
     - 144.1
     - 181.8
     - 108.4
   * - CPU (min)
     - 0.7
     - 1.2
     - 1.3

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bandwidth, worst lock point (MHz)
     - 2.285
     - 2.081
     - 2.240
   * - Peaking, worst lock point (dB)
     - 0.84
     - 1.28
     - 1.09
   * - Jitter, 10 kHz to 50 MHz (ps rms, estimate)
     - 0.351
     - 0.391
     - 0.339
   * - share of the gate bias (%)
     - 19.4
     - 19.4
     - 16.6
   * - share of the reference (%)
     - 27.8
     - 22.5
     - 29.5
   * - share of the pump (%)
     - 27.2
     - 29.4
     - 21.6
   * - share of R1 (%)
     - 2.42
     - 3.37
     - 1.34
   * - share of the oscillator (%)
     - 7.07
     - 13.22
     - 4.02
   * - share of the dividers (%)
     - 0.08
     - 0.11
     - 0.04
   * - share of the buffers (%)
     - 0.36
     - 0.47
     - 4.17
   * - share of the supply at 30 nV/rtHz (%)
     - 15.8
     - 11.5
     - 22.8
   * - Jitter of the gate bias alone (ps rms)
     - 0.155
     - 0.172
     - 0.138
   * - Jitter of the supply alone at 30 nV/rtHz (ps rms)
     - 0.145
     - 0.138
     - 0.162
   * - Supply density that gives 0.3 ps (nV/rtHz)
     - 61.8
     - 65.1
     - 55.6
   * - Supply pushing in the budget (MHz/V)
     - -37.1
     - -32.0
     - -41.5
   * - Reference spur (dBc)
     - -80.8
     - -82.9
     - -83.4
   * - Kvco at the low end of the lock window (MHz/V)
     - 44.0
     - 45.8
     - 40.6
   * - Kvco at the high end of the lock window (MHz/V)
     - 39.3
     - 40.4
     - 37.4
   * - Icp at DC (uA)
     - 344.7
     - 281.2
     - 429.3
   * - Icp over +-80 ps of phase error (uA)
     - 385.5
     - 311.6
     - 487.4
   * - Icp up and down mismatch at lock (%)
     - 0.009
     - 0.001
     - 0.012
   * - Capacitance on vctrl, AC fit (pF)
     - 5.79
     - 7.54
     - 6.36
   * - CPU (min)
     - 4.8
     - 4.9
     - 6.1

The noise budget integrates each source's phase noise at the output from 10 kHz to
50 MHz: the oscillator's own (from the tank's and pair's device noise), the gate bias (a .noise
run of the bias cell, the gate filter and the varactor at the lock point, read at four
probes that combine the upper, lower and fixed sections' gate voltages in the ways that
bound how they move the tank, and taking the largest density at each frequency), the pump, R1, the reference (an assumed crystal
oscillator), the dividers, the buffers and the supply. The supply term assumes a flat 30
nV/rtHz on vdd from 10 kHz to 50 MHz through the pushing at the lock point, and gives 0.113
to 0.134 ps at the three corners (CI run at commit 5caf37e) and 0.218 ps at ss_cold
(section 11.4). A supply density of at most 67.0 nV/rtHz at the three corners, and 41.3
nV/rtHz at ss_cold, keeps the supply's share within 0.3 ps (figure
supply_density_limit_nv), so 41 nV/rtHz is the density that the IP asks of its supply.
The gate bias gives 0.167, 0.188 and 0.147 ps at tt, ss_hot and ff_cold in the same run,
within its budget of 0.3 ps.

.. figure:: plots/phase_noise_tt.png

   Output phase noise by source at tt, estimated from device noise, drawn by
   benches/plot_noise.py from the blocks bench's phase noise table of the CI run at commit
   c735546 (bank extracted, other cells schematic). make noise-plot draws it from a run of
   its own.

9.4 Output
~~~~~~~~~~

Bench output runs the oscillator with every real load, amp_det, the TIA and the buffer
into 30 fF, trims gm as the logic does, and measures ck_out at the final code. At each
corner's process it also trims at -40 C and 1.89 V and runs the same code at 125 C and
1.71 V (section 10.7). A third run walks gm from 15 down to the trimmed code one code per
wait, as the logic moves a manual gm, with no jump (row gm_walk). Its wait is the trim's,
two or three reference cycles over amp_det's falling settling, which is harder on the
tank than the 34 cycles that the logic waits after reset. The figures of the CI run at
commit 49b3b61, with GM_MARGIN 3 and chf_track, are listed below (schematic, bank
extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band nearest 1.6 GHz
     - 11
     - 4
     - 19
   * - gm after the trim
     - 3
     - 5
     - 3
   * - Tank amplitude at the trimmed gm (V peak)
     - 0.674
     - 0.571
     - 0.809
   * - a2 at the centre tap (mV)
     - 24.3
     - 27.3
     - 21.2
   * - Fundamental at ck_out (dBc)
     - -52.2
     - -45.0
     - -52.4
   * - Duty at vdd/2 (%)
     - 50.07
     - 50.30
     - 48.96
   * - Smallest ck_out cycle into 30 fF (V)
     - 1.91
     - 1.75
     - 2.00
   * - Trimmed at -40 C and 1.89 V: band and gm
     - 11, 3
     - 4, 3
     - 19, 3
   * - Then run at 125 C and 1.71 V: amp_hi at the end
     - 1
     - 1
     - 1
   * - the same: fundamental (dBc)
     - -55.0
     - -45.7
     - -61.8
   * - the same: smallest cycle (V)
     - 1.74
     - 1.75
     - 1.66
   * - the same: tank amplitude (V peak)
     - 0.526
     - 0.509
     - 0.541
   * - Walk from gm 15 to the trimmed code: smallest cycle (V)
     - 1.91
     - 1.75
     - 1.99
   * - the same: tank amplitude (V peak)
     - 0.673
     - 0.570
     - 0.809
   * - the same: amp_hi at the end
     - 1
     - 1
     - 1
   * - CPU (min)
     - 6.5
     - 6.7
     - 5.0

The trim starts at gm 15 and, after the two start cycles, jumps to gm 4, where it is held
for two of the corner's gm waits before it steps down by the logic's rule. The tank
amplitude rises with gm and every wait outlasts amp_det's falling settling, so the
logic's walk from gm 15 reaches gm 4 in the same settled state and takes the same
decisions below it. Where amp_hi is low at gm 4 after the jump, the bench runs the full
walk from gm 15 in its place. The run at 125 C after the cold trim takes the same jump
when its code is below 4. In the CI run at commit 49b3b61 every trim, cold trim and hot
run took the jump, and none needed the full walk. At ff_cold, whose own temperature is
-40 C, the cold trim is the corner's trim.

The jump was made first to gm 6, in signoff sim runs of the schematic at commit 55d684c
(ss_hot and ff_cold at 0484f8d, which adds tests alone). Those runs and the CI run at
commit 604d9cf, with the jump at gm 4, gave the codes of the CI run at commit f519e5b,
which walked the whole way, at every corner and in every mismatch sample that they ran,
and every other figure of the table above within 0.11 dB, 0.05 % of duty and 1.0 mV. The
CPU of the three forms is listed below. The runs at 55d684c ran beside fewer others than
the CI runs did.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 20 19 19

   * - Run
     - gm
     - gm_fell
     - CPU, full walk, CI at f519e5b (min)
     - CPU, jump to gm 6, signoff sim (min)
     - CPU, jump to gm 4, CI at 604d9cf (min)
   * - tt
     - 3
     - 1
     - 20.6
     - 11.4
     - 9.0
   * - ss_hot
     - 4
     - 2
     - 8.7
     - 4.4
     - 3.8
   * - ff_cold
     - 2
     - 0
     - 13.5
     - 7.4
     - 6.1
   * - tt, sample 1
     - 3
     - 1
     - 7.1
     - 4.2
     - 3.2
   * - tt, sample 2
     - 3
     - 1
     - 7.0
     - 4.5
     - 2.6

9.5 Closed loop
~~~~~~~~~~~~~~~

The whole transistor loop takes longer than 30 minutes of CPU at a corner (section 11.1),
so the loop bench uses the two-run form at every corner. It first runs the blocks bench's
calibration on the oscillator fixture in its own folder, which picks the band and gm (gm
trimmed against the detector threshold measured at the corner) and gives the tuning curve
at those codes. It leaves out the one run that gives the tank's shift with gm, and the pump
fixture's points at the rails, because a model run from lock never reads them. A
start run of the whole transistor deck with the pump off is placed on that curve, corrected
for the fixture's longer time step and for the 6 mV that vctrl rises as the tank starts,
and a further start run follows only if the tank is more than 300 ppm from 1.6 GHz. The
settling run starts from a 1 ns step with every block on transistors but the oscillator and
divider, whose stand-in takes its slope from the fixture's curve runs and is placed on the
start run. Ten reference cycles run on transistors alone, started in lock with fb 100 ps
early. The bench then compares the model, built from block runs at the same corner and
started from the transistor state, with the whole transistor deck on a 100 ps phase step
(row model_match), and checks that the row fails with the model's Kvco or Icp doubled or
halved.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band picked
     - 11
     - 4
     - 20
   * - gm picked
     - 3
     - 4
     - 2
   * - vctrl at lock (V)
     - 0.782
     - 0.806
     - 0.848
   * - Kvco of the fitted stand-in (MHz/V)
     - 42.0
     - 44.0
     - 38.4
   * - Settling run: locked
     - 1
     - 1
     - 1
   * - Settling run: overshoot (ps)
     - 241
     - 223
     - 188
   * - Settling run: worst error, last 20 cycles (ps)
     - 31.3
     - 18.0
     - 12.0
   * - Settling run: within 50 ps from (ns)
     - 1490
     - 680
     - 1140
   * - Ten-cycle run: count and correction right
     - 1
     - 1
     - 1
   * - Power in lock (mW)
     - 26.78
     - 20.18
     - 36.21
   * - Output frequency (GHz)
     - 3.1976
     - 3.1977
     - 3.1980
   * - Smallest ck_out cycle (V)
     - 1.91
     - 1.74
     - 1.99
   * - a2 at the centre tap (mV)
     - 24.8
     - 29.6
     - 21.8
   * - Model against the transistor step (%)
     - 11.2
     - 18.2
     - 8.0
   * - the same, model Kvco doubled (%)
     - 40.7
     - run at tt only
     - run at tt only
   * - the same, model Icp halved (%)
     - 30.8
     - run at tt only
     - run at tt only
   * - CPU (min)
     - 7.2
     - 7.6
     - 8.8

model_match at ss_hot is 18.2 % against at most 20 %, a thin margin, and the row compares
only 20 reference cycles, which end before the overshoot (model_match_overshoot in
signoff/pending; Design review, finding 26).

9.6 Logic
~~~~~~~~~

The logic bench runs the calibration logic in Icarus around the loop model in 31 cases,
and in a reset test that fails on any unknown output. It runs four cases at a time, each
in its own folder. Every case also counts the cycles in which gm is not 0 while vco_en is
low, the pump is enabled in hold, track is high in hold or with the pump off, or gm falls
by more than one code at once while the oscillator runs. It also fails where lock is high
8 cycles after a wrap of the PFD's phase (a jump of the model's phase error by over half
a reference period between two comparisons), and where lol falls while lock is low
outside a new start. Every calibration must wait the whole lock window from cal_done, and
every relock the whole window from the hold release. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Checks
   * - reset
     - Outputs and registers out of reset (gm 0, band 16), and a reset in mid-run
   * - normal, offset_020, offset_045
     - The band on the target or 0.2 and 0.45 of a step from it, the nearer band picked,
       gm trimmed to the fall plus GM_MARGIN, lock within 20000 cycles and held for 2000
   * - range_top, range_bottom
     - The target at band 0 and band 31
   * - tie_above, tie_below
     - Two bands 0.45 and 0.55 of a step from the target, in both orders, each at eight
       start phases over one fb period, the nearer band picked every time
   * - gm_tank, slow_detector
     - A tank that moves 1 MHz a gm code, and amp_det settling over 100 cycles with
       TRIM_WAIT at 110
   * - railed, railed_slow, slip, manual_band
     - Loops railed by hand 0.15 % and 0.033 % off (a slip every 670 and every 3000
       cycles) that never show lock, a cycle slip that sets lol and relocks after the hold,
       and manual band changes with hold and relock
   * - drift_down, drift_up
     - The tank drifting 1 % down and 1 % up over 1 ms in lock. Up, vctrl stays in reach
       and lock holds in band 13 with no hold and no lol. Down, vctrl rails and the loop
       slips; lock falls, lol is set, the logic searches from band 13 and locks in band 11
       with no restart, and lol stays set until lock returns
   * - drift_back
     - The drift of drift_down, then 1.5 % back up, past the start. Band 11 then rails at
       the low end, and the search walks from it to band 14
   * - no_band_holds
     - A loop whose lower rail stops it short of the target in its band, while the
       neighbour is farther: two searches from the band, then FAIL with cause 6 and no
       restart of the oscillator
   * - amplitude_lock, amplitude_drift
     - The amplitude falling to 0.6 of its trimmed value in lock, which raises gm from 8 to
       13 one code every TRIM_WAIT + 2 cycles, and a drift of -0.6 % over 200 us whose
       amplitude falls 5 % for each 0.1 %, which gm follows to 10. In both the loop stays
       in lock with no hold and no lol
   * - manual_gm
     - A manual start at gm 15 walking to 0, then writes from 0 to 15 and 15 to 1, each step
       one code and TRIM_WAIT + 2 cycles apart
   * - enable
     - gm 0 through BIAS, and the oscillator enable cleared in lock: vco_en and gm low at
       once, lol, which a clear before lock returns leaves set, and a new lock once the
       enable is set again
   * - track_stop, track_fade, hold_stop, hold_fade
     - The tank stopped in lock or in hold, its amplitude lost in hold, or lost in lock at
       every gm, which raises gm to 15 and then restarts: a restart from the oscillator's
       start with lol set, then lock again or FAIL with cause 1, no action on dips of
       amp_hi shorter than 256 cycles, and the restart count cleared by a lock
   * - restart_limit
     - A manual gm too low to sustain the tank: two restarts, then FAIL with cause 5, and a
       new start that clears the count
   * - band_missed, no_amplitude, amplitude_stuck
     - FAIL with causes 3, 1 and 4, outputs held in FAIL with gm 0, and a new start that
       fails again
   * - gate_settle
     - The model's gates settling with a 10 us time constant from 1.4 V under their
       level, which still moves the tank by over 0.05 of a band step at the end of the
       first hold (1.10 MHz in the CI run at commit c735546): the band
       search starts GATE_CYCLES after bias_en, and the comparison at gm 15 picks the
       right band; a restart in lock with the bias on waits for the hold alone; a start
       after the bias enable was cleared waits GATE_CYCLES again

In the CI run at commit f989ccb the bench reported logic.failures = 0 and
logic.unknown_outputs = 0 in 16.1 CPU minutes (model). A run of the bench alone outside
CI, before the case amplitude_drift and the checks of the window from each hold release
were added, took 13.4 CPU minutes and 4.3 minutes of wall time on its four workers, and
its longest case, drift_back, about 110 s.

9.7 Logic flow
~~~~~~~~~~~~~~

The flow bench (flow/run_flow.py) takes rtl/ through OpenROAD-flow-scripts on sky130hd
with the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty as the flow's
two corners. The SDC constrains clk at 10 ns and fb at 8.6 ns, its rate at the top band,
with a derate of 0.95 early and 1.05 late. The crossing of the Gray count into clk is
bounded at 4 ns, amp_hi enters through its synchroniser, and the port budgets count from
the built clock tree. The figures are read from one OpenSTA session for each corner on the
routed design and its extracted parasitics, from the detailed router's log and from
check_antennas. The flow leaves out the platform's ripple adder map and the slowest
stacked cells at the slow corner (Design failure notes, notes 64 and 65). The kit has no
slow Liberty at 1.71 V, so the slow corner is 110 mV below the specification's lowest
supply, and both corners use the flow's one nominal extraction. The pins lie on the top
and bottom edges alone, on met2, because a met4 power stripe at the core's right edge
left the router unable to clear met3 pins beside its via stacks (Design failure notes,
note 76).

The figures of the CI run at commit f989ccb, on the logic of section 5, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 0.373
     - 3.640
   * - Hold slack (ns)
     - 0.481
     - 0.150
   * - Clock period of clk (ns)
     - 10.0
     - 10.0
   * - Derate (%)
     - 5
     - 5
   * - Detailed-route violations
     - 0
     -
   * - Antenna violations after routing
     - 0
     -
   * - Core area in cells (um2)
     - 27556, 47 % of the core (59130 um2)
     -
   * - Cells, taps included, fillers left out
     - 3899
     -
   * - CPU (min)
     - 19.0 (12.5 minutes of wall time on two threads)
     -

The slow corner's setup slack fell from 0.862 ns in the CI run at commit c735546 to
0.373 ns with the logic of section 5, which adds the band walk, the search from a
slipping band and the gm raise in lock.

10. Use in service
------------------

A DRAM PHY calibrates its clock once and then uses it while the die heats, cools and its
supply moves. The band and gm that calibration leaves must then hold lock over -40 to
125 C and 1.71 to 1.89 V, with the lock point inside 0.45 to 1.35 V and where the
oscillator's gain keeps the bandwidth and peaking rows. A slow tracking path, chf_track,
keeps the lock point near vmid in service by moving the varactor's fixed section.

10.1 Why the tuned sections alone fall short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the tracking path, the service bench took the tuned sections' tuning curve at the
other temperature end with chf at its reset and found each lock point on it (CI run at
commit 557e72c, schematic with the bank extracted). The range that a part needs in
service is the band step, the drift at the hold point both ways, the supply's push both
ways and 50 mV of margin at each side at the curve's steepest gain. The usable span is the
part of 0.45 to 1.35 V where the linear loop keeps 1.4 to 2.6 MHz and at most 1.5 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, tuned sections alone (CI at 557e72c)
     - tt
     - ss_hot
     - ff_cold
   * - Band step at the hold point (MHz)
     - 9.02
     - 10.35
     - 7.93
   * - Drift at the hold point, -40 to 125 C (ppm/C)
     - -18.5
     - -36.1
     - -2.3
   * - Pushing between the use supplies (MHz/V)
     - -42.5
     - -52.1
     - -36.0
   * - Needed (MHz)
     - 27.6
     - 34.3
     - 16.8
   * - Usable span (MHz)
     - 22.1
     - 17.9
     - 19.7
   * - Highest lock point (V)
     - 1.265
     - railed
     - 1.004
   * - Bandwidth, least margin (MHz)
     - 0.595
     - not printed
     - 1.707

The budget closed at ff_cold alone. At tt a part calibrated at -40 C and used at 125 C
locked at 1.265 V, where the gain had fallen to 10.8 MHz/V, and at ss_hot the same case
asked for a frequency above the band's top at 125 C, so the loop railed. Moving the hold
point 0.1 V up each band moved the failure to the bottom of the band ("Use in service,
attempt 1"). A study with chf forced by an ideal source showed that the fixed section can
take up the step, the drift and the supply at every corner once chf resets 0.2 V under
vvar_low ("Use in service, attempt 2").

10.2 The tracking path
~~~~~~~~~~~~~~~~~~~~~~

chf_track is a leaf cell beside the varactor. While track is high, a symmetric OTA with a
200 nA tail, mirrored at a fiftieth from the bias cell's spare 10 uA, drives chf from vctrl
against vmid. chf moves until vctrl is back near vmid, so the tuned sections stay where
their gain is flat and the fixed section takes up the drift, the supply and the band step.
The OTA's gm is 1.9 uS at ss, 125 C and 1.71 V, 2.4 uS at tt and 3.2 uS at ff, -40 C and
1.89 V (DC runs of the cell of commit 03bbf4d with the bias cell's schematic, outside CI). With about 100 pF on chf, the
fixed section's 30 to 37 MHz/V at the tank against the tuned sections' 44 to 50 MHz/V
(service bench at ss_hot), that makes a loop of a few kilohertz by hand, near three
decades under the loop's bandwidth.

While track is low the OTA is off, its output switch open, and chf returns through a
transmission gate to a tap at 0.82 of vvar_low (180 and 810 kohm of res_high_po, 147 kohm
together), 0.197 V under vvar_low at ss, 125 C and 1.71 V, 0.209 V at tt and 0.215 V at
ff, -40 C and 1.89 V (the same DC runs). The tap replaces the varactor's former 130 kohm feed from vvar_low
itself, which left too little reach upward at ss. The logic raises track one reference
cycle after the pump comes on out of hold and drops it in the cycle that hold or a pump
disable arrives, so band search and the gm trim always see chf at its reset. The cell
draws 10 uA from the bias cell and 1.1 uA from vvar_low.

10.3 Service bench
~~~~~~~~~~~~~~~~~~

Bench service calibrates the part at -40 C and at 125 C at the corner's process and
supply, with the blocks bench's calibration (band search at gm 15, gm trim, neighbour
comparison at the trimmed gm, vctrl held at vmid, chf at its reset). The band of each
calibration is then run at the other temperature end with the supply 3 % under and over
the corner's, bounded by the specified 1.71 to 1.89 V: 1.746 and 1.854 V at tt, 1.71 and
1.761 V at ss_hot, 1.833 and 1.89 V at ff_cold. Three targets sit at the hold frequency and
half a band step either side, which covers every target for which calibration can choose
that band.

A tracking loop near a kilohertz settles in milliseconds, longer than a transient run at
3.2 GHz can cover, so the bench finds its settled state from transistor runs of two kinds
at each use condition. A DC deck (benches/chf_track.sp) holds chf at levels from 0.2 to
1.65 V with chf_track on, the varactor on chf (its leakage included) and the bias cell, and
finds at each level the vctrl at which the cell's output current is zero, where the path
settles. The reach is the span of chf over which that input stays within 30 mV of vmid.
The oscillator fixture, with track low and a source on chf, then runs at five chf levels
across the reach with vctrl at the settled input; for each target it runs at the chf that
this grid gives and 50 mV of vctrl beside it, which gives the tank there and the tuned
sections' gain. The lock point is the settled input at that chf. A target beyond the reach
holds chf at the reach's end, and the bench then searches vctrl for the target. The
linear loop gives bandwidth and peaking with the pump current, the filter and the pump's
charge gain measured at the same use condition (pump fixtures, an AC run of vctrl and the
ripple runs, as in the blocks bench). The same runs read the fixed section's gates, whose
oxide row service_oxide judges, since chf now moves in service.

10.4 Lock points
~~~~~~~~~~~~~~~~

The rows of use in service and the figures behind them are listed below, from the service
bench in the CI run at commit 49b3b61 (schematic, bank extracted). Calibrated at -40 C
the part takes band 12 at gm 3 at tt, band 5 at gm 4 at ss_hot and band 20 at gm 3 at
ff_cold; calibrated at 125 C, band 11 at gm 4, band 4 at gm 5 and band 19 at gm 4.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (CI at 49b3b61)
     - tt
     - ss_hot
     - ff_cold
   * - service_vctrl_low (V), at least 0.45
     - 0.8424
     - 0.8691
     - 0.8167
   * - service_vctrl_high (V), at most 1.35
     - 0.8795
     - 0.9011
     - 0.8553
   * - service_bandwidth (MHz), 1.4 to 2.6, least margin
     - 2.2170
     - 2.2296
     - 2.1471
   * - service_peaking (dB), at most 1.5
     - 1.044
     - 1.190
     - 1.056
   * - service_oxide (V), at most 1.95
     - 1.476
     - 1.508
     - 1.384
   * - Bandwidth at the lock points (MHz)
     - 2.008 to 2.217
     - 1.691 to 2.230
     - 2.019 to 2.147
   * - Tuned gain at the lock points (MHz/V)
     - 40.2 to 45.5
     - 44.1 to 49.8
     - 36.5 to 40.3
   * - chf at the lock points (V)
     - 0.596 to 1.184
     - 0.573 to 1.263
     - 0.714 to 1.017
   * - Targets reached of 12
     - 12
     - 12
     - 12

Every target of every use condition is reached with chf inside the path's reach, so the
loop locks at the path's settled input, 0.817 to 0.901 V, within 13 mV of each
condition's vmid; the settled input departs from vmid by up to 29 mV only near the top of
the reach. At each use condition the reach
covers the whole of the deck's 0.20 to 1.65 V of chf, and the lock points use 0.573 to
1.263 V of it. The bandwidth's least margin is at ss, -40 C and 1.71 V (1.691 MHz, where
the pump gives 241 uA), and the largest peaking at ss, 125 C and 1.761 V (1.190 dB).

10.5 Budget with the path
~~~~~~~~~~~~~~~~~~~~~~~~~

The tracking path must cover the band step, the drift at the hold point both ways and the
supply's push both ways, all with chf at its reset. Its span is the tank's change from
one end of the reach to the other at the settled input, the least of the four use
conditions. The budget of each process is listed below, from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (CI at 49b3b61)
     - tt
     - ss_hot
     - ff_cold
   * - Band step at the hold point (MHz)
     - 9.08
     - 10.45
     - 7.98
   * - Drift at the hold point, chf at its reset, -40 to 125 C (ppm/C)
     - -18.04
     - -33.86
     - -2.91
   * - Drift, calibrated cold and used hot (MHz)
     - -4.76
     - -8.96
     - -0.77
   * - Drift, calibrated hot and used cold (MHz)
     - +5.66
     - +7.80
     - +3.19
   * - Pushing between the use supplies (MHz/V)
     - -36.24
     - -42.30
     - -31.21
   * - Supply term each way (MHz)
     - 1.96
     - 1.09
     - 0.88
   * - Needed: step, drift both ways, supply both ways (MHz)
     - 23.41
     - 29.38
     - 13.70
   * - Span of the tracking path at the settled input, least of four (MHz)
     - 28.15
     - 30.66
     - 26.02
   * - CPU (min)
     - 16.14
     - 16.74
     - 16.92

The budget closes at every process. At ss it holds with 1.3 MHz to spare as a sum of
both directions; each direction alone has more, since a part calibrated cold and used hot
needs the path upward from chf's reset and a part calibrated hot and used cold needs it
downward. The drift and pushing here are those of the tuned and fixed sections together
at chf's reset, and differ from section 10.1's by the reset's 0.2 V.

10.6 Supply at room temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make service-supply runs the same bench with the part calibrated at each end of 1.71 to
1.89 V at the corner's temperature and used at the other end. It was run at tt before the
tracking path (outside CI at commit 8edfeb5, schematic, bank extracted): calibrated at
1.71 V and used at 1.89 V, the target half a step above the hold locked at 1.232 V with
14.3 MHz/V, 0.77 MHz and 1.47 dB. It has not been run with the path.

10.7 Amplitude in service
~~~~~~~~~~~~~~~~~~~~~~~~~

The output bench trims a part at -40 C and 1.89 V and runs the trimmed code at 125 C and
1.71 V at the corner's process, the hottest use at the lowest supply of a part trimmed
cold at the highest. With GM_MARGIN 2 the tank settled under the detector's threshold at
tt and ss_hot, so GM_MARGIN now resets to 3 (Design failure notes, note 78). The runs of
both margins are listed below (output bench outside CI at commit 8edfeb5, before
chf_track, schematic with the bank extracted, the detector's threshold from amp_det bench
runs at 125 C and 1.71 V). With chf_track and chf's lower reset, the CI run at commit
f1e49df gives 0.526, 0.512 and 0.541 V peak at 125 C and 1.71 V at tt, ss_hot and ff_cold,
with amp_hi high at each (section 9.4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band and gm of the cold trim, GM_MARGIN 3
     - 11, 3
     - 4, 3
     - 19, 3
   * - amp_hi fell in the cold trim at gm
     - 0
     - 0
     - 0
   * - Tank at 125 C and 1.71 V, GM_MARGIN 2 (V peak)
     - 0.454
     - 0.435
     - 0.467
   * - Tank at 125 C and 1.71 V, GM_MARGIN 3 (V peak)
     - 0.521
     - 0.501
     - 0.536
   * - Detector threshold at 125 C and 1.71 V (V)
     - 0.486
     - 0.486
     - 0.482
   * - amp_hi at the end, GM_MARGIN 2 and 3
     - 0 and 1
     - 0 and 1
     - 1 and 1
   * - Fundamental at ck_out, GM_MARGIN 3 (dBc)
     - -59.2
     - -47.8
     - -62.3
   * - Every ck_out cycle at full swing, GM_MARGIN 3
     - 1
     - 1
     - 1

At ss_hot GM_MARGIN 3 clears the threshold by about 15 mV. The bench's amplitude and the
detector's threshold are measured in different ways, so their difference is good to about
20 mV, and amp_hi itself, from amp_det in the same run, is what the row
hot_after_cold_amp_hi judges. Should a part still settle under the threshold in use, the
logic raises gm a code at a time in lock, with no hold and no lol, and keeps the clock
(section 5).

11. Runs outside CI
-------------------

11.1 Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

`make loop-full CORNER=tt` runs every block on transistors through a 1 ns phase step,
beside the settling run with the fitted stand-in and the loop model started from the same
state. It is not part of CI, because the transistor run alone takes about 70 minutes of one
core. The figures below come from its run at commit fc7e1a5, every block schematic. That
run picked band 14 and gm 2 with the whole-deck probes that the bench then used, the same
codes that the blocks' calibration now gives it at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - Locked (every fb edge of the last 20 cycles within 50 ps)
     - 1
   * - Largest phase error, last 20 cycles (ps)
     - 22.7
   * - Overshoot of the phase error (ps)
     - 197.1
   * - Overshoot of the model from the same state (ps)
     - 157.9
   * - Within 50 ps from (ns)
     - 1220
   * - Power (mW)
     - 24.78
   * - Output frequency at ck_out (GHz)
     - 3.20004
   * - a2 at the centre tap (mV)
     - 31.1

The transistors overshoot 24.8 % more than the model, outside the 20 % aimed at. The
model, started from the transistor state, stays within 4.4 % of the step over the whole
run. Design review, finding 14, is closed in that the loop now locks on transistors alone,
and the remaining difference is recorded in doc/attempts/model_match-1.rst.

.. figure:: plots/lock_tt.png

   Lock transient of the whole transistor loop at tt beside the loop model (make
   loop-full, commit fc7e1a5, every block schematic).

.. figure:: plots/lock_settle_tt.png

   Lock transient of the loop bench's settling run at tt (make lock, fitted oscillator and
   divider, other blocks schematic).

11.2 Supply step
~~~~~~~~~~~~~~~~

`make loop-supply` starts the whole transistor loop in lock at tt and steps vdd from 1.80
to 1.71 V over 5 ns, 0.36 us into the run (Design review, finding 20). The run at commit
c669266, every block schematic, took 77.8 CPU minutes. The phase error swung to -216 ps,
was back within 50 ps of its final value after 1680 ns and settled 53 ps from where it
started, and the loop stayed locked, with the worst error of the last 20 cycles at -37.8
ps. The step moves vvar by at most 1.5 mV (tank bench), so most of the excursion comes
from the core's own supply sensitivity, which the loop removes within its bandwidth. The
specification sets no limit on it.

11.3 Hold release
~~~~~~~~~~~~~~~~~

`make -j3 hold-release` starts C1 at each rail with hold asserted and the pump off, and
times its return through the hold switch to within 10 mV of vmid (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - From 0 V (us)
     - 16.58
     - 23.27
     - 11.85
   * - From vdd (us)
     - 18.83
     - 25.01
     - 13.41

11.4 Crossings of the specified ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make -j8 crossings` runs the tuning, tank, pump, output and blocks benches at four
crossings that the three corners of CI do not cover: slow transistors at -40 C and 1.71 V
with the passives high (ss_cold), fast transistors at 125 C and 1.71 V with the passives
low (ff_hot_low), and the passives moved against the transistors at both extremes
(ss_hot_passives_low at ss, 1.71 V and 125 C; ff_cold_passives_high at ff, 1.89 V and
-40 C). The figures below come from one such run at commit 865a96b (schematic cells, bank
extracted, no mismatch samples), made outside CI on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - Lowest output (GHz)
     - 2.736
     - 3.016
     - 3.030
     - 2.716
   * - Highest output (GHz)
     - 3.336
     - 3.593
     - 3.617
     - 3.291
   * - Least band overlap (%)
     - 65.0
     - 62.7
     - 65.9
     - 58.2
   * - Largest oxide voltage, band sweep (V)
     - 1.772
     - 1.723
     - 1.721
     - 1.905
   * - Bias start-up from the start of the 1 us ramp (us)
     - not measured
     - 1.68
     - 1.69
     - 2.25
   * - Gate bias settling after the ramp (us)
     - not measured
     - 90.7
     - 99.5
     - 120.8
   * - Start margin at gm 15, lock band
     - not measured
     - 2.59
     - 2.17
     - 4.17
   * - Start margin at gm 15, band 31
     - not measured
     - 2.45
     - 2.06
     - 3.71
   * - Added tank loss, share of the coil's (%)
     - not measured
     - 20.4
     - 21.0
     - 8.2
   * - Kvco over the lock window (MHz/V)
     - not measured
     - 36.7 to 38.7
     - 37.2 to 38.8
     - 39.9 to 46.0
   * - Step gain against the static Kvco
     - not measured
     - 0.9902
     - 0.9990
     - 0.9992
   * - Supply pushing at the tank (MHz/V)
     - not measured
     - -28.9
     - -29.3
     - -36.0
   * - a2 against the push-push relation (%)
     - not measured
     - 36.6
     - 20.2
     - 246.4
   * - Static phase error, worst level (ps)
     - 20.18
     - 10.87
     - 28.47
     - 4.78
   * - Fundamental at ck_out after the trim (dBc)
     - -68.1
     - -53.2
     - not measured
     - -47.9
   * - Duty at vdd/2 (%)
     - 49.67
     - 50.04
     - not measured
     - 50.35
   * - Trimmed at -40 C, run at 125 C: fundamental (dBc)
     - -45.7
     - -61.9
     - not measured
     - -55.3
   * - Bandwidth, worst lock point (MHz)
     - 1.487
     - 1.793
     - 1.829
     - 2.287
   * - Peaking, worst lock point (dB)
     - 0.99
     - 1.17
     - 1.15
     - 1.12
   * - Jitter, 10 kHz to 50 MHz (ps rms, estimate)
     - 0.485
     - 0.334
     - 0.352
     - 0.362
   * - Jitter of the gate bias alone (ps rms)
     - 0.288
     - 0.165
     - 0.174
     - 0.164
   * - Jitter of the supply alone at 30 nV/rtHz (ps rms)
     - 0.218
     - 0.107
     - 0.118
     - 0.130
   * - Supply density that gives 0.3 ps (nV/rtHz)
     - 41.3
     - 83.9
     - 76.5
     - 69.4
   * - Reference spur (dBc)
     - -84.7
     - -82.3
     - -82.9
     - -84.5

Every row of the tuning, pump and blocks benches holds at every crossing except the static
phase error, and the tank bench's rows other than a2_relation hold where it ran. The static phase error is 20.18
ps at ss_cold and 28.47 ps at ss_hot_passives_low against 20 ps; both stand in
signoff/pending (crossing_pump_ss_cold, crossing_pump_passives_low) and are taken up with
the row static_phase. a2 against the push-push relation misses at ff_hot_low and
ff_cold_passives_high, as it does at the corners (row a2_relation, out of reach). The
added tank loss is 20.4 and 21.0 % with the passives low, where the lock band lies higher
in the bank, against a budget of 10 % (tank_loss in signoff/pending). The bandwidth at
ss_cold, 1.487 MHz at the worst lock point, is the least of any corner or crossing.

Two benches did not finish. At ss_cold the tank bench stops in its gate-settling run,
where chf stands at 0.968 V 300 us after the supply ramp against its operating point of
1.002 V, so none of its figures there is measured (crossing_chf_reset_ss_cold in
signoff/pending). At ss_hot_passives_low the output bench's cold trim run, at ss, -40 C
and 1.89 V with the passives low, finds no operating point and the bench had not finished
after 30 minutes (crossing_output_passives_low in signoff/pending). The tuning bench at
ss_cold shows the tank oscillating at gm 15 in every band there, and the output bench at
ss_cold trims, swings rail to rail and holds duty and the fundamental, hot and cold.

The crossing runs took 3.8 to 5.7 CPU minutes for the tuning bench, 9.1 to 9.8 for the
tank bench where it finished, 6.0 to 7.7 for the blocks bench and 6.7 to 8.2 for the output
bench where it finished.

12. CI time
-----------

The CI run at commit 49b3b61 (.ci/run on a fresh clone with ../shared beside it and an
empty HOME, 8 cores) finished with exit code 0 in 34.4 minutes: 28.0 for the
specification's rows and 6.1 for the three planted faults of signoff/aldra.toml, which the
sign-off tool runs after every other check, with signoff/cap_bank.toml and
signoff/range_crossing.toml beside them, and the rest for the packages, the build and the
unit tests. That is within the 45 minutes that CI may take but over the 30 that it aims
at. The rows took about 212 CPU minutes and the crossing's configuration 5.1 more.
signoff/aldra.toml ended SIGNOFF OPEN with every failed item in signoff/pending and the
three faults caught, and signoff/cap_bank.toml and signoff/range_crossing.toml SIGNOFF
PASS. The CI run at commit f989ccb, whose benches ran the same decks on the former bank,
took 42.6 minutes and about 278 CPU minutes for the rows, so the time of a run moves by
several minutes with the machine's load. Five figures at ff_cold move between runs as well
(signoff/pending, run_repeatability).

The CPU minutes of each bench in that run are listed below. The pump decks give their
post-processing's count of ngspice's time, and the other benches their own CPU time.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Samples at tt or crossing
   * - tuning
     - 4.4
     - 4.2
     - 5.4
     -
   * - tank
     - 7.9
     - 7.5
     - 9.2
     -
   * - pump
     - 1.0
     - 1.0
     - 1.6
     - 0.8 to 1.1 each, 9.6 in all
   * - pump_rails_low
     - 0.7
     - 0.9
     - 0.5
     -
   * - pump_rails_high
     - 0.5
     - 0.6
     - 0.6
     -
   * - blocks
     - 6.6
     - 6.2
     - 7.5
     -
   * - loop
     - 8.5
     - 8.5
     - 9.8
     -
   * - output
     - 6.5
     - 6.7
     - 5.0
     - 1.6 to 1.8 each, 17.3 in all
   * - service
     - 16.1
     - 16.7
     - 16.9
     -
   * - logic
     - 10.5
     -
     -
     -
   * - flow
     - 13.8
     -
     -
     -
   * - tuning, signoff/range_crossing.toml
     -
     -
     -
     - 5.1 at ff_cold_passives_high

13. Open items
--------------

Every row of the specification that is not met, and every part not yet built, stands in
signoff/pending with its reason, and CI prints that list after each run.

After the CI run at commit 49b3b61 and make crossings at commit 865a96b the list holds:

- one_trim_rule: the blocks and loop benches' trim against an ideal threshold (Design
  review, finding 34).
- static_phase: 20.37 ps in one of the ten mismatch samples at tt, and 20.18 and 28.47 ps
  at ss_cold and ss_hot_passives_low (crossing_pump_ss_cold, crossing_pump_passives_low),
  against 20 ps (Design review, finding 28).
- a2_relation: off the push-push relation by 47.7 to 268.5 % at the corners against 25 %,
  out of reach with three recorded attempts.
- tank_loss: the bank, the varactor and its gate network add 10.6 to 13.6 % of the coil's
  loss at the corners and up to 21.0 % at the crossings, against a budget of 10 %.
- range_margin: at ff_cold_passives_high the range holds only about a 3 % rise of the
  capacitance outside the bank (section 8.3).
- crossing_chf_reset_ss_cold and crossing_output_passives_low: at ss_cold chf does not
  reach its reset within the tank bench's 300 us run, and at ss_hot_passives_low the
  output bench's cold run finds no operating point, so those benches give no figures there
  (section 11.4).
- start_margin_top_band: in band 31 the start margin at ss_hot is 1.849 against the 2
  that the lock band meets.
- model_match_overshoot: model_match ends before the overshoot (Design review, finding
  26), and it reads 17.71 % at ss_hot against 20 %.
- vco_loads_detector_load: the output bench's tank nodes carry about 8 fF more than the
  design.
- oxide_fixed_section: the oxide row's tuning bench does not read the fixed section's
  gates; service_oxide reads them at the lock points in service (at most 1.508 V).
- tracking_settling, tracking_noise and service_supply_tracking: chf_track is judged by
  its settled state and no run follows its loop in time; the noise runs hold track low;
  make service-supply has not been run with the path (section 10).
- run_repeatability: four or five figures at ff_cold differed between CI runs of one
  design, step_gain there by about its own margin, and Magic lists the bank's parasitic
  capacitors in a different order on each extraction.
