.. ==============================================================================
.. failures.rst          Design failures, their causes and fixes
.. ==============================================================================

Design failure notes
====================

Each note gives what failed, the cause and the fix, in the order met.

1. Behavioural loop ran away at start
-------------------------------------

The first behavioural loop (benches/loop_behavioural.sp) slipped a cycle and drove
vctrl to 4.1 V. It was started with ``uic``, so the reference driver's output began at
0 V and its first settling edge clocked the UP flip-flop before any real edge. The PFD
then saw one reference edge too many and pumped up for 9 ns. The run now starts from an
operating point with the phase integrator preset a quarter cycle back, so the first fb
edge is clean and the reference follows it by 1 ns. The loop then locked within
0.3 us (run of benches/loop_behavioural.sp at tt, behavioural blocks).

2. Duty cycle spread from a DC-coupled buffer
---------------------------------------------

With the TIA DC-coupled into the output buffer, the duty cycle at tt was 52.6 % and
reached 56.7 % in a mismatch sample (benches/output_path.sp, schematic, 10 samples). The
buffer's first trip point differed from the TIA's output level and its DC gain amplified
the difference. The first buffer stage is now AC-coupled and biased by its own feedback
resistor, and the duty spread fell to 0.24 % one sigma.

3. Fundamental at ss_hot with a high TIA feedback resistor
----------------------------------------------------------

With 5 kohm of feedback the 1.6 GHz fundamental at ck_out was -28.0 dBc at ss_hot. The
inverter stages roll off, so 1.6 GHz gains about 12 dB over 3.2 GHz. A 0.96 kohm feedback
resistor keeps the TIA input resistance low, so the coupling capacitor passes a current that
rises with frequency, which is worth about 2 dB.

4. Standard-threshold TIA dead at slow, cold and low supply
-----------------------------------------------------------

At ss, 1.71 V and -40 C the standard-threshold TIA and buffer gave 10.5 dB of gain and
1.75 % duty, because an inverter held at its trip point carries an eighth of its tt current
there. The TIA and buffer use LVT devices throughout. LVT nfets alone still gave 27 % duty.

5. Amplitude detector hysteresis from its latch
-----------------------------------------------

A NOR latch placed directly on the StrongARM outputs gave +-8 mV of hysteresis, because the
latch loaded each output according to its own state. An inverter now buffers each output
ahead of a NAND latch, and the remaining hysteresis is under the 2 mV sweep step.

6. Amplitude detector threshold high with matched followers
-----------------------------------------------------------

With identical followers the threshold read 631 mV against 500 mV, because the peak
follower conducts only briefly at each peak. The vref follower's sink now has four units.
The first small follower and comparator sizes also spread the threshold from 481 to 591 mV
under mismatch, so the followers are 4/0.5 um and the comparator inputs 8/0.5 um.

7. Apparent hysteresis from a fast amplitude ramp
-------------------------------------------------

A ramp of 10 mV a reference cycle showed 40 mV of hysteresis that the detector does not
have, because the hold capacitor's charging current shifts the follower's Vgs. The
amplitude detector bench ramps 2 mV a cycle.

8. Slow fb edge into the PFD
----------------------------

The divider's last stage first drove fb through a 3/1.2 um inverter, and fb rose in 98 ps
at tt into the PFD and 15 fF of route. A 6/2.4 um output stage behind a 2.5/1 um
predriver gives 56 ps at tt and 68 ps at ss_hot, and the stage still divides at 3 GHz at
ss_hot (benches/divider.sp, schematic).

9. Private decks disagreed with the sign-off runs
-------------------------------------------------

Decks run with plain ngspice gave a tank buffer input capacitance of 2.1 fF against 1.2 fF
under signoff, and a duty cycle 0.6 % apart at ss_hot. signoff starts ngspice with
``ngbehavior=hsa`` from its own .spiceinit. Every script that runs ngspice itself now
writes the same settings.

10. Intermediate measures read as figures
-----------------------------------------

ngspice's ``meas`` prints ``name = value``, which the sign-off run reads as a figure. The
divider bench sends intermediate measures to /dev/null, and presets each to -1 so that one
that finds nothing is caught.

11. Edge measures paired the wrong crossings
--------------------------------------------

Measures counted with rise=N gave negative edge times when the first edges were partial.
They now start from a time inside a steady stretch of the run.

12. Coil wound the wrong way
----------------------------

The first coil model gave 0.67 nH and Q = 3.3 in an AC run, because its second winding ran
from tn towards the centre tap. Both windings now run from tp towards tn, and the model
gives 2.008 nH and Q = 10.01 at 1.6 GHz.

13. Tank did not start from a zero state
----------------------------------------

Runs started with ``uic`` left the pair unbiased and the tank never started. The tank
benches start from an operating point.

14. Deep n-well diode on a soft node
------------------------------------

The kit's parasitic diodes have a series resistance of 900e-12 ohm. With the p-well to deep
n-well diode between vctrl and vdd the operating point was singular (vctrl came out at
-0.05 V) and the transient drifted and stopped on "timestep too small". The deep n-well of
the varactor is tied to vctrl, so that junction has no voltage across it, and only the deep
n-well to substrate diode is modelled, with its series resistance on the grounded side.

15. Kick on the tank nodes stalled the run
------------------------------------------

An initial condition on tp and tn forced about 150 mA through the 2 ohm coil at the first
step and the transient stalled. The benches kick the varactor gates instead.

16. Slow varactor gate bias
---------------------------

With a 37 kohm gate bias resistor the gates settled in about 110 ns, so frequency and a2
drifted through a 40 ns run, and a slow asymmetric mode put 30 to 40 mV of fundamental on
ct. The bias resistor is 4.6 kohm.

17. Highest band did not start
------------------------------

The first core (NMOS 24 um, PMOS 60 um) did not start band 31 at tt or ss_hot. The pair is
70/175 um.

18. Varactor gate above 1.95 V
------------------------------

With a 30 x 30 um coupling capacitor the varactor gate reached 2.12 V at ff_cold. The
coupling capacitor is 24 x 24 um and the nfet is 500 um wide to keep Kvco.

19. gm trim could not reach the target at ff_cold
-------------------------------------------------

A 16 um always-on segment kept the ff_cold amplitude above 0.5 V with every gm switch off,
so the trim could not go low enough. The segment is 5 um.

20. A decaying ring passed the frequency check
----------------------------------------------

The tuning bench took any zero crossings as an oscillation, and a decaying ring gives
them. Each run must now reach 0.25 V peak on the tank. The loop run holds the same kind of
check, because the divider's first stage also rings near 100 MHz with the tank at rest.

21. Varactor capacitance on vctrl ten times the budget
------------------------------------------------------

The I-MOS varactor puts its whole channel capacitance on vctrl: 4.37, 2.94 and 1.77 pF at
vctrl 0.4, 0.9 and 1.4 V (vco_cv bench and a 1 MHz AC run, tt, schematic), against the
0.3 pF in the C2 budget of the design review (finding 4). With 32 pF and 19.5 kohm the loop then peaks by 1.6 dB
(linear loop equations). No varactor form with less was found that holds Kvco at
40 MHz/V on this tank. C1 was doubled to 64 pF around the larger C2, with R1 kept at
19.5 kohm so that it still matches the bias cell's icp resistor and Icp unchanged. At
40 MHz/V this gives 2.2 MHz and 0.8 dB with 3.2 pF on vctrl, and 1.5 dB with 4.6 pF (linear
loop equations, not a simulation).

22. Rail recovery read the ripple on vctrl
------------------------------------------

The first rail-recovery run timed vctrl's crossing of vmid and gave 61 ns from vdd at tt.
A long DN pulse drops Icp R1 across R1, so vctrl dips through vmid long before the loop's
state moves. The run now times C1's node, which gives about 1.1 us from either rail at tt.

23. A weak gm probe stopped the loop run
----------------------------------------

The loop script steps gm down from the preset code while the tank stays above the
detector's threshold. At tt the tank did not start cleanly at gm 0, and the start run's
error ended the whole run. A probe that does not start the tank now counts as below the
threshold.

24. make_symbol rewrote the schematics
--------------------------------------

xschem's make_symbol saves the schematic it reads, with its text lines regrouped and a new
version line. The symbols target now works on copies under build/.

25. Varactor gate above 1.95 V at ff_cold with vvar from the bias cell
----------------------------------------------------------------------

Once the tuning bench took vvar from the bias cell instead of a bench replica, the varactor
gate reached 1.995 V at ff_cold with the largest gm (tuning bench, schematic). Widening the
bias cell's replica nfet from 10 to 60 um lowered vvar at the operating point by 62 mV at
ff_cold, but the tuning bench still showed 1.994 V, because in its 30 ns runs vvar is set
by the charge that the gates move while they settle (1.42 V at ff_cold against 1.55 V at
the operating point), not by the replica. The change was taken back. The gate voltage with
vvar settled needs a run of several hundred nanoseconds, which the tank bench will make,
and the item stands in signoff/pending.

26. Whole transistor loop slower than its settling run
------------------------------------------------------

The whole transistor loop at tt (make loop-full, C1 = 64 pF, schematic) overshot the 1 ns
step by 419 ps and was still 61 ps off at 2.4 us, so it did not meet the lock test, while
the loop bench's settling run with the fitted oscillator and divider overshoots by about
135 ps and locks. The fit is a static f(vctrl) from 70 ns start runs, so anything slower
in the oscillator's tuning path is missing from it. The likely candidate is the varactor
gate bias, whose vvar node is held by a 1.3 uA replica and moves while vctrl moves, but
that was not run. No fix yet; the item stands in signoff/pending.

27. Register writes lost after reset
------------------------------------

The first logic bench wrote the registers as soon as rst_n rose. The logic releases its
internal reset two reference edges later, so the writes were dropped and the slow-detector
case trimmed with the default wait (gm 6 instead of 7). The bench now waits four cycles
after reset, and the datasheet states the two cycles.

28. Band search started before vctrl reached vmid
-------------------------------------------------

vctrl starts at 0 V, and vmid exists only once the bias has started. The first sequence
began counting as soon as amp_hi rose, with vctrl still at 0.840 V (logic bench, normal
case, loop model). The start state now holds for the hold time before the search.

29. Railed loop less than 0.15 % off
------------------------------------

In the model the pump fades over the last 50 mV before its rail, so the railed case
settled 9 mV under its rail and ran 0.140 % slow, while a frequency sampled at one instant
suggested 0.167 %. The case's error is now measured from the tank phase over 5000 cycles,
and its rail set so that the loop runs 0.150 % slow.

30. Model kernel hung on a sub-femtosecond wait
-----------------------------------------------

The real-number model waited for the next edge by the remaining time, and a wait that
rounded below the 1 fs time precision never advanced. An edge is now due once less than
2 fs remain.

31. ref is a keyword
--------------------

ref is a SystemVerilog keyword, so the model's reference port is the escaped name \\ref,
and benches connect it by position.

32. Step bench stopped on a zero half-period
--------------------------------------------

$fatal hung the model's step bench, because its clock started with a zero half-period
before the plusargs were read. The clock now starts after them.

33. Pump bench operating point through the transient fallback
-------------------------------------------------------------

The pump bench's DC sweep left vctrl with the filter, the PFD's dynamic nodes and the
divider stage floating, since a DC sweep carries no .ic, so ngspice reached the operating
point only through its transient fallback. The mismatch fixture is now read inside each
transient run, which carries the initial conditions, and the DC sweep is gone.

34. Slow fixture sweep in the blocks bench
------------------------------------------

The blocks bench's first fixture used a DC sweep that needed gmin stepping at every point.
Operating points at the chosen levels replace it.

35. Filter fit stuck at its start
---------------------------------

The fit of the impedance on vctrl did not move from its first guess, because a parameter of
zero on a log scale gave a numerical step of zero. The step now has a floor of 1e-6.

36. Leakage broke the step response at ss_hot
---------------------------------------------

At ss_hot the 17 nA leakage leaves a static phase error, which the first step comparison
read as part of the response. The settled tail is now taken out before the comparison.

37. Analysis time restarts at each reset
----------------------------------------

ngspice restarts its analysis-time count at every reset, so the pump decks print it after
each run and the times are summed.

38. Reference core stuck low
----------------------------

The bias cell's reference core settled with both PNPs off (vmid 0.37 V at ff_cold in the
whole deck), because its two branches look alike when the PNPs carry nothing. A deliberate
6 mV offset in its amplifier (M27 9 um against M26 8 um) drives it out of that state. The
start-up passes from a supply ramp and from en at all three corners.

39. vvar_high loop rang
-----------------------

The vvar_high loop's 113 um offset resistor and its sense node made a pole near 18 MHz,
and the output impedance peaked at 0.8 to 1 kohm around 20 MHz. A bypass capacitor across
the resistor and twice the output stage's current bring it to about 350 ohm at tt.

40. Bank oxide from the tank's common mode
------------------------------------------

With the off switches' gates near mid-supply, the on switches reached 1.94 V across their
oxide, because their nodes dipped to -54 mV with the tank's common mode. Their nodes are
now biased at von, and a small capacitor on each switch gate holds it, which gives 1.90 V
at ff_cold with gm 15.

41. Wrong lock band in the tuning bench
---------------------------------------

The tuning bench interpolated between vctrl 0.4 and 1.4 V to find the band nearest
1.6 GHz at vmid and picked band 12 where band 13 was nearer. It now runs its guess and
both neighbours at vmid.

42. Gate kick moved the bias
----------------------------

Initial conditions on the varactor gates shifted their common mode and moved vvar for
about 20 ns. The tank benches now start the tank with a 1 ns differential current pulse
between the upper gates.

43. Pump bench started with DN asserted
---------------------------------------

The PFD's dynamic nodes came up from the operating point with DN asserted, and the pulse
pulled vctrl about 0.4 V off its level before the measurement began. At ff_cold and 1.4 V
the operating point also fell back to ngspice's transient start, which ignored the
initial conditions and gave a false 886 ps. The PFD's internal nodes ad and xu are now
set so that it starts reset, in the pump bench and in the blocks bench's ripple runs.

44. Model pump current from DC
------------------------------

The loop model took Icp from the pump fixtures at DC, but the loop sees about 11 % more
charge per unit of phase error at tt, because the switches' charge injection grows with
the pulse. The model now takes the charge per phase error from the ripple runs.

45. Jitter from the varactor gate bias
--------------------------------------

With vvar_high and vvar_low from the low-impedance replica loops, the blocks bench gives
2.0 to 3.1 ps of jitter, of which 98 to 99 % is noise on the varactor gates (480, 528 and
433 nV/rtHz at 1 MHz at tt, ss_hot and ff_cold). The replica loops carry the noise of the
reference core, its amplifier and the vmid string to the gates, where it tunes the tank
as vctrl does but outside the loop filter. It is not fixed yet and stands in
signoff/pending.

46. Tank dead after a jump in gm
--------------------------------

Measuring in a second run that jumped from gm 15 to the trimmed code stopped the tank at
ss_hot, and the common mode rose from 0.86 to 1.04 V. At ss_hot and low gm the core has a
stable dead state beside the oscillating one. The output bench now measures at the end of
the trim run itself, and its hot run walks down at the trim's pace of one code every
wait.

47. Coarse time step in the gm trim
-----------------------------------

With a 12 ps time step the amplitude detector stayed high down to gm 0 at ss_hot. At
6.25 ps it falls at gm 2 and the trim ends at gm 4 with 0.540 V peak, as the tuning bench
finds. Every trim runs at 6.25 ps.

48. Band probe on a dead tank
-----------------------------

At ss and -40 C the output bench's band probe read a frequency off the ring-down of the
start kick and walked bands on it. The probe now requires 0.25 V peak on the tank.

49. Oscillator dead at slow and cold
------------------------------------

At ss, 1.71 V and -40 C the tank does not start at any gm: the start kick rings down from
29 to 9 mV peak within 10 ns (output bench, cold trim at ss_hot's process and supply,
schematic). The stack of two thresholds in the tailless pair leaves too little current at
1.71 V for the tank's loss. An LVT NMOS pair just starts in single runs. It is not fixed
yet and stands in signoff/pending.

50. Pump bench settling
-----------------------

The pump bench simulated 45 ns before its three measured reference cycles, 8.8 CPU
minutes a run at tt, and ten mismatch samples took about 70 CPU minutes. Once the PFD
starts reset, 15 ns is enough: the static phase error at tt moved from 4.557 to 4.565 ps,
and a run takes 4.8 CPU minutes. Leaving out the centre offset and extending the line
through the two outer runs moved the figure by 1.1 ps, and a 20 ps time step by 1.7 ps,
so neither was kept.

51. Output bench over its CPU share
-----------------------------------

The output bench is meant to take about 4 minutes of CPU for each mismatch sample and 20
for the three corners together. Each gm step now waits the corner's own settling of
amp_hi, which is two reference cycles at tt and ff_cold and three at ss_hot, and the runs
solve with KLU. A sample fell from 7.8 to 10.8 minutes to 4.7 to 6.0, and the corners from
23.5, 7.3 and 17.9 minutes to 15.9, 7.6 and 11.9 (`signoff sim signoff/aldra.toml output`
at tt with 10 samples, at ss_hot and at ff_cold). Every trim still steps from gm 15 at
the 6.25 ps step, and that accounts for most of the time. Neither can be shortened
without changing the trim's rule or the amp_hi level that it reads, so the bench still
exceeds its share.

52. Capacitors cut by later metal in the bank layout
----------------------------------------------------

The first drawn bank failed Magic's capm.3 and capm.7 rules. Magic's capm takes the place
of the met3 under it, so met3 or met4 painted after a capacitor cut it. The layout script
now paints every capacitor last.

53. Notch in the mirrored capacitors
------------------------------------

The tn-side capacitors were drawn with their corners given right to left, which turned
the top-plate contact's inset inside out and left a notch in capm (capm.7 and capm.8).
The script's capacitor helper now sorts the corners of every box.

54. Vias without enough metal at line ends
------------------------------------------

via1 and via2 at the ends of lines had no metal past the cut (via.5a, met2.5 and via2.4a).
The via helper now draws both metal pads 0.06 um longer than the cut in y.

55. Decoupling pad too close to a capacitor
-------------------------------------------

The met3 pad of a decoupling capacitor's via stack sat 1.2 um from the capm of another
net (capm.11). The stack was moved out to 1.5 um.

56. Tank ports labelled off their metal
---------------------------------------

LVS reported that port tp had no label on a drawn shape, because the tp and tn labels lay
beside the met4 sheets. They now sit on the sheets.

57. Bank layout fault not caught
--------------------------------

The first run of the bank_missing_unit fault passed LVS. The patched script stopped with
a Tcl error, Magic still exited 0 and make kept the GDS of the clean script. The layout
rule now deletes the GDS before Magic runs and fails on an error in Magic's log, and
the script no longer takes a row of one bit and an empty place for a row of two bits.

58. Band edges 2 to 3 % low on the extracted bank
-------------------------------------------------

With the bank as first drawn the tuning bench found 2.975 to 3.533 GHz at ff_cold against
3.046 to 3.654 GHz on the schematic, and at ss_hot band 31 no longer reached the 0.25 V
that the divider needs, so the bench failed (`signoff sim` of the tuning bench on the
extracted bank at ss_hot and ff_cold). The drawn bank adds about 0.26 pF of differential
capacitance at every code (bank bench at tt, 3440 against 3177 fF at code 0), most of it
138 fF between the tp and tn sheets and 30 fF from each sheet to the substrate. The fixed
capacitors were cut from 30 x 25.6 um to 30 x 23.7 um, which moves the range back up and
leaves it 1.9 % above its top limit at ss_hot and 2.7 % below its bottom limit at ff_cold
(tuning bench, bank extracted). The schematic bank alone now runs 2 to 3 % high: with
the fixed capacitors at 30 x 22.9 um the blocks bench on it calibrated to the last band at
ff_cold, which has no neighbour to compare. Every bench therefore simulates the extracted
bank.

59. Extracted bank a third slower to simulate
---------------------------------------------

Magic's flat extraction gives one transistor a finger and one capacitor a unit, so the
bank had 82 transistors against 25 in its schematic, and one oscillator run at ss_hot took
3.87 s of CPU against 2.89 s. Fingers and units that share every terminal and size are
now merged into one instance with m, with the drain and source areas summed on each net
(python/aldra/netmerge.py), and the benches simulate that netlist through the sign-off's
extracted key. The same run then takes 3.15 s, and a run of the final layout gives the
same frequency and swing to five digits with either netlist.

60. Fundamental at the output from the bank's switch slices
-----------------------------------------------------------

With the bank as first drawn the output bench at tt found the 1.6 GHz fundamental at
-26.6 dBc against -47.4 dBc on the schematic, with tp and tn 0.37 % apart in amplitude
(`signoff sim` of the output bench at tt, bank extracted). Every switch unit was drawn sb,
sa, sb, so each sb net carried twice the drain area of its sa net, and an off bit loaded tn
with about 50 fF more than tp. Every second unit of a bit is now turned round, so both
nets carry the same area except in bit 0's single unit, and the same run gives -51.4 dBc
with tp and tn 0.02 % apart.

61. Model tank started after its enable fell
--------------------------------------------

The loop model waited out its 50 ns oscillator start inside the block that watches
vco_en, so a fall of vco_en during that wait went unseen and the tank still started.
No case of the former logic bench toggled the enable that quickly. The new enable cases
need the model to stop on every fall, so the start now runs in a forked process that a
later change of vco_en cancels (logic bench, model).

62. Logic bench CPU doubled by its own monitor
----------------------------------------------

With the recovery, tie and walk cases added, the logic bench took 4.63 CPU minutes. About
a quarter of every case went to the monitor of unknown outputs, a function looping over 25
bits on both edges of clk, and much of the rest to system-function calls on constants in
the model. The monitor is now one continuous flag for each bit, and the model keeps its
constant values, so the bench takes about 3 CPU minutes with 23 cases (logic bench,
model).

63. Calibration decision too slow for 10 ns at the slow corner
--------------------------------------------------------------

The first flow run on the logic missed setup by 0.737 ns at the slow corner (ss, 1.60 V,
100 C, with the 5 % derate). The worst path ran from the window's start count through the
count subtraction, the error against the window length, its magnitude, the comparison
with the best band and the state decision, in one cycle. The count's error and magnitude
are now registered, and the window ends one cycle after its last count, so each reading
is unchanged and the decision starts from a register.

64. Ripple adders of the flow's adder map
-----------------------------------------

The first complete flow run missed setup by 6.70 ns at the slow corner. The platform's
adder map builds every adder from full- and half-adder cells in a ripple chain, and the
logic's 14- and 16-bit counters and subtractions each became one long chain at ss, 1.60 V
and 100 C. The flow now clears ADDER_MAP_FILE, so synthesis builds the adders from gates,
which left -1.64 ns.

65. Tall cells at the slow corner
---------------------------------

With the adders built from gates the worst path still held or4, nor4, the 2111 stacks,
mux2 and maj3, each 0.6 to 1.3 ns at the slow corner. They are in the flow's list of cells
that synthesis and repair may not use, and a second setup repair after the clock tree
brought the slack to -0.737 ns. The rest came from the logic (note 63). Synthesis against
the slow Liberty and ABC's speed script changed nothing.

66. Padding that matched no cell
--------------------------------

Detailed placement stopped with DPL-0039, because the padding script that gives conb_1 a
free site each side found its master through get_lib_cells, which returns nothing usable
with two corners loaded. The script now names the master directly. Routing at 50 %
utilisation cost the router 1917 violations to start with and 30 iterations on the
present logic, so the core stays at 40 %.

67. Bias start-up kick that never let go
----------------------------------------

At ss, 1.71 V and -40 C the bias cell had not started 5 us after the supply ramp. The kick
transistor M9 took its drain from pb, so it could lift nb only to vdd less a PMOS
threshold, 0.57 V there, which is below the threshold of M8, and the multiplier stayed off
with the kick held on. M9 now takes its drain from vdd. A first fix, M8 widened to 16 um,
also started the cell, but with the LVT core it left the tank bench's operating point at
ff_cold without convergence, so it was dropped (tank bench runs at ss_cold and ff_cold,
schematic, branch of commit 9b2f46b).

68. Oscillator pair in weak inversion when cold
-----------------------------------------------

With standard thresholds the pair's NMOS and PMOS share a 1.71 V stack, and at ss and -40 C
both sit in weak inversion. The new AC run of the core alone gave 3.88 mS of negative
conductance at gm 15 against 5.5 mS of tank loss (start margin 0.70), after the varactor's
gate resistors had already gone from 314 ohm to 1.9 kohm. An LVT pair (nfet_01v8_lvt 80 um
at 0.15 um and pfet_01v8_lvt 120 um at 0.35 um) gave 14.7 mS, a margin of 2.67 (tank
bench at ss_cold, schematic with the bank extracted, commit 6a1c5fd).

69. Gate noise read on one gate
-------------------------------

The blocks bench took the noise of gp alone, times Kvco, as the gate source. That left out
the fixed section, whose gate-to-channel voltage moves the tank by 0.67 to 0.79 of Kvco and
carried 294 nV/rtHz at 1 MHz, and it counted the noise of R1 as if it reached all four
gates. The .noise run now reads four probes, the mean of the upper gates and of the lower
gates, each with and without the fixed section's gate-to-channel voltage, and takes the
largest at each frequency, which bounds every split of Kvco between the sections.

70. A filter resistor without noise
-----------------------------------

The kit's res_xhigh_po is a voltage-dependent behavioural resistor in ngspice, and its body
has no thermal noise: 498 kohm read 1.7 nV/rtHz where 91 nV/rtHz is expected. A gate
filter built of it would have left its own noise out of the budget, so the filter uses
res_high_po, which reads 40.8 nV/rtHz for 100 kohm as it should.

71. Well leakage through the gate filter
----------------------------------------

With the first gate filter (800 kohm and 10 pF) quiet_low sat 5.8 mV under vvar_low at
ss_hot, because the fixed section's deep n-well leaks about 10 nA at 125 C and that
current ran through the filter resistor. The channel node got its own feed, and the
stiffer filter of note 73 brought the shift on chf to 1.26 mV (tank bench at ss_hot,
schematic).

72. Flicker under a 20 kHz filter corner
----------------------------------------

At a corner of 20 kHz (400 kohm and 10 pF) the gate bias still gave 0.283 ps at tt. The
bias core's flicker (about 1.4 uV/rtHz at 10 kHz) lies below the corner, where the loop
leaves it about 60 dB high. The corner was lowered to about 10 kHz, which brought the
share to 0.13 ps (blocks bench at tt, schematic, branch of commit 83d6f7c).

73. Gate filter that followed vctrl
-----------------------------------

Behind 800 kohm, a 10 pF filter node is high-impedance at the loop's frequencies, so a move
of vctrl on the varactor channels coupled through the MOS capacitance onto the gates. A
vctrl step reached quiet_high at 9.7 % and quiet_low at 6.8 %, and the gain that the loop
sees fell 10 to 14 % under the static Kvco that the model is given. Each filter node now
carries about 100 pF (20 pF of MIM over an 80 pF nfet_01v8 MOS capacitor) behind 130 kohm,
at the same corner, and the channel's capacitor sits on chf itself. A vctrl step now
reaches the gates at 0.9 to 1.7 %, and the tank bench's step gain is within 0.8 % of the
static Kvco at every corner (row step_gain). The kit's nfet_01v8 model stops at 1000 um of
total width, which set the capacitor's shape.

74. Step gain read during the tank's start
------------------------------------------

The tank bench's step of vset came 40 ns after the tank started, while the tank was still
drifting from its start, and it took that drift as gain. With the LVT core the start pulls
the tank's common mode down 47 mV, which the fixed section's 2 pF coupling passes to its
gate, and the gate recovers through 7 kohm in about 25 ns, so the old figure read 36.9
against a static 44.4 MHz/V. The bench now runs the same deck without the step and takes
frequency and vctrl less that run, which gives 44.8 MHz/V for the same tank.

75. Loss bench that took a filter node for a gate
-------------------------------------------------

After the gate filter gained MOS capacitors, the tank bench stopped with "gate quiet_high
has more than one resistor", because the loss bench took every nfet gate in the varactor
for a varactor gate. It now leaves out MOS capacitors whose drain, source and body are on
vss.

76. Router stuck on pins beside a power stripe
----------------------------------------------

The CI run of the design of commit b5acca0, whose gate wait of 16384 cycles widened one
counter, took 59.2 minutes, past the 45 that CI may take. In a run of the same commit
outside CI, the new floorplan, 246.78 um square, put the kit's last met4 power stripe at
the core's right edge (x 244.84 to 246.44 um), and the stripe's via stacks down to the
met1 rails put met3 beside five met3 pins on that edge. The router kept 10 met3 spacing
violations from its fifth to its 21st iteration, 17 minutes into the route, when the run
was stopped. The pins now go on the top and bottom edges alone, on met2, away from the
met4 stripes' via stacks; the flow then routes with no violation in 11.0 CPU minutes
(flow bench, run outside CI, branch of commit c735546) and in 12.3 in the CI run at
commit c735546.

77. Band search that stopped short of the lock band
---------------------------------------------------

At ff, 1.71 V and 125 C with the passives low (make crossings at commit b2ae722) the tank
bench stopped with "no band settles as nearest near the preset 26". Its preset dated from
before the LVT core, and the search walked at most four bands from it. The walk now goes
on one band a step until the nearest band has both neighbours run, which the bank's 32
bands bound, and the preset is 22; the run at commit c735546 found its lock band, 20,
two bands from it.

78. Hot-after-cold amplitude under the detector with a margin of two codes
-------------------------------------------------------------------------

With the output bench's hot-after-cold part trimmed at -40 C and 1.89 V and run at 125 C
and 1.71 V, GM_MARGIN = 2 left amp_hi low at tt and ss_hot. The trim at the high supply
sees amp_hi fall at gm 0, so the part ends at gm 2, and at the hot end and the low supply
the tank settles at 0.454 and 0.435 V peak against the detector's 0.486 V (output bench,
schematic with the bank extracted, runs outside CI). The trim had only been judged at each
corner's own supply. GM_MARGIN now resets to 3, and the same runs end at 0.521, 0.501 and
0.536 V peak with amp_hi high at tt, ss_hot and ff_cold.

79. Service bench stopped in an operating point below the supply range
----------------------------------------------------------------------

The first service bench took its use supply 3 % under the corner's, 1.659 V at ss_hot. The
AC run of vctrl at ss, -40 C and 1.659 V failed gmin and source stepping and sat in
ngspice's transient operating point for 13 minutes before it was stopped. The supply is
specified from 1.71 to 1.89 V, so the use supply is now 3 % either side of the corner's
within that range, and the same deck at 1.71 V converges at once.

80. Tuning curve that falls past its top
----------------------------------------

The service bench stopped at ss_hot with "the tank falls from 1608.83 to 1608.75 MHz as
vctrl rises from 1.300 to 1.449 V". Past the top of its tuning range the tank falls a
little as vctrl rises, because the tuned sections are fully depleted and the channel's
junctions still move. A loop cannot lock on that part, so the curve now ends at its first
fall and a target above it reads as a railed loop.

81. Logic cases tied to a margin of two codes
---------------------------------------------

With GM_MARGIN at 3 the logic bench failed 44 checks. Its cases expected the trimmed code
of a margin of two, stalled the model's tank at codes that the new trim no longer sits
under, wrote a manual gm one code below the calibrated one, and placed the gm_tank case's
target so that the new code gave a tie. The expected codes, the stall codes and the
manual code moved with the margin, and the gm_tank band table moved up 1 MHz. The give-up
check took gm 15 for a restart, which a trim capped at 15 now also gives, so it now looks
for gm rising to 15 or the band moving to 16.

82. Varactor netlist with a port that its symbol lacked
-------------------------------------------------------

With chf made a port of the varactor, make netlists stopped with xschem's exit code 10 and
a subcircuit line without chf, while the same schematic netlisted alone in another folder
was whole. xschem reads the cell's committed symbol beside the schematic, and that symbol
had no chf pin yet. make symbols now runs first whenever a cell's pins change, and the
symbols of the varactor and chf_track are generated by it.

83. Mirror device longer than the kit bins
------------------------------------------

The first chf_track took its 100 nA tail from a one-finger mirror 80 um long. ngspice
stopped with "could not find a valid modelname": nfet_01v8 is binned only to L = 20 um.
The tail now mirrors 10 uA from a diode of twenty 1 um fingers 8 um long into one finger
20 um long, a fiftieth, so about 200 nA.

84. Settled-input deck that ran ten minutes
-------------------------------------------

The first deck for chf_track's settled input swept vctrl over 0.6 V in 1 mV steps at each
of 17 chf levels, with the bias cell and the whole varactor in the circuit. At 60 ms an
operating point it took ten CPU minutes at ss, 125 C, and it stopped echoing past
chf = 1.50 V. The settled input lies within 10 mV of vmid wherever the path holds, so the
sweep now covers 30 mV either side of vmid in 15 mV steps and interpolates the zero. At
ss, 125 C and 1.71 V the deck takes 4 s, reads every level, and gives settled inputs
within 0.05 mV of a sweep in 5 mV steps.

85. Drift-back case whose band still held
-----------------------------------------

The first drift_back case drifted the tank 1 % down and then 1 % back, and expected band
11, where the loop had recovered, to lose the target on the way back. It held lock. Band
11 needs 20 MHz down at vmid once the drift is gone, and the model's tuning reaches
20.45 MHz at the lower rail there, because its gain scales with the cube of the band's
frequency. The case now drifts 1.5 % back, past the start, where band 11 needs 28 MHz
and the search walks to band 14.

86. Lock window counted from a register read
--------------------------------------------

The first check that lock waits the whole window counted cycles from the return of the
bench's register read after cal_done, and read 16383 against 16384 in every case. It now
takes the times of the rise of cal_done and of lock, and reads 16384 or more.

87. Top of the range short with fast transistors cold and the passives high
---------------------------------------------------------------------------

Once chf_track was built, chf reset 0.2 V under vvar_low in hold, where the varactor's
fixed section had been fed from vvar_low itself. The section then sits deeper in
inversion and every band is lower. At ff, 1.89 V and -40 C with the passives high, band 0
reached 3.2698 GHz at vctrl 1.4 V and gm 15 against at least 3.28 GHz (signoff run
signoff/range_crossing.toml on the design of commit a6b95ff, bank extracted). No CI corner
has fast transistors with the passives high, and the crossing run that had given 3.284 GHz
there was made before the lower reset. The bank's fixed capacitors are now 30 x 23.25 um
against 30 x 23.7 um, which lifts every band by about one bank step, and the crossing is a
CI row of its own in signoff/range_crossing.toml: 3.2914 GHz in the CI run at commit
5caf37e.

That step also moved each lock band one code up, and the code above the old lock band
carries one more off bit, whose switch nodes load the tank through their hold resistors.
With the fixed capacitors alone the added loss at ss_hot rose from 10.0 to 11.5 % of the
coil's (band 3 to band 4, the tank bench's lock-band and loss decks run outside CI). The
hold resistors are now 60 um of res_high_po (about 57 kohm) against 20 um, which cuts an
off bit's share to a third, and the added loss at the lock band is 13.63, 10.62 and
12.87 % at tt, ss_hot and ff_cold in the same CI run, against 13.41, 10.00 and 13.00 %
in the CI run at commit f1e49df.

88. Flow bench stopped under the side-by-side sign-off
------------------------------------------------------

The first CI run with the configurations run side by side under one make (commit 5caf37e)
left every flow row unmeasured: the flow bench's own make, started inside signoff run,
reported no rule to make 2_1_floorplan.sdc and stopped. It had inherited the outer make's
-k, -O and job server through MAKEFLAGS. signoff sim of the flow bench under a make with
those flags stopped the same way, and with MAKEFLAGS, MFLAGS and MAKELEVEL removed it
routed the logic with the slacks of the CI run at commit f989ccb (outside CI, commit
865a96b). The Makefile now starts each signoff run without them.

89. Sign-off runs skipped once they were phony
----------------------------------------------

Listing the sign-off runs' targets (signoff-aldra and its siblings) under .PHONY, so that
no file of that name could stand in for a run, made CI pass in 9 seconds with no
configuration run (fresh clone of commit d555c1c): GNU make searches no implicit rule for
a phony target, so the pattern rule signoff-% never applied and make reported nothing to
be done. The runs now have a static pattern rule, which holds for phony targets, and make
-n lists the three signoff run commands.
