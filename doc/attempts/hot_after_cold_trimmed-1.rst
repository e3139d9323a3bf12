.. ==============================================================================
.. hot_after_cold_trimmed-1.rst   First attempt at the cold trim at ss
.. ==============================================================================

Hot after cold, attempt 1: the core as frozen
=============================================

The output bench trims gm at -40 C at each corner's process and supply, then runs the
oscillator at 125 C at the code found cold. The core was the frozen one: NMOS pair 70 um,
PMOS pair 175 um, one always-on source segment of 5 um, four binary source switches from
10 to 80 um and 1.8 pF on the source node.

At ss and 1.71 V the tank does not start at -40 C. With every source switch on (gm 15) the
1 ns kick between the upper varactor gates rings down from 29 mV to 9 mV peak within
10 ns, and the tank common mode sits at 0.766 V. The bench's band probe finds no
oscillation in band 5, so no code is trimmed cold and the row reads 0 (output bench at
ss_hot, schematic). The rows hot_after_cold_out_swing and hot_after_cold_fundamental have
no hot run to measure at ss_hot for the same reason. At tt and ff_cold the same case
trims and runs hot with amp_hi high.

Two single runs of the cold band probe point to the cause. With the NMOS pair changed to
nfet_01v8_lvt the kick grows, from 49 to 77 mV peak over the next 5 ns, so the loop gain
only just exceeds one. With the 1.8 pF source capacitor taken out the tank still rings
down, so the capacitor is not the cause. At ss and -40 C the pair's stack of two
thresholds leaves too little current in 1.71 V for the tank's loss.

A fix needs more start-up gain at slow and cold without more amplitude at ff_cold, where
amp_hi already falls only at gm 0 and the varactor gate reaches 1.90 V across its oxide.
An LVT NMOS pair with a narrower always-on segment and a wider trim range, checked again
with the tuning bench for range and oxide, is the candidate.
