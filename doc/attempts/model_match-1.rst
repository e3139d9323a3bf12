.. ==============================================================================
.. model_match-1.rst     Model match, attempt 1: model started at the tank's frequency
.. ==============================================================================

Model match, attempt 1
======================

The loop model is started from the state of the transistor step run just ahead
of its 100 ps phase step. vctrl, the varactor gates' offset from vvar and the
tank frequency are averaged over the 32 tank cycles before the step, C1's
voltage is read 1 ns before it, and the first error is the one at the stepped
reference edge. The model's band is moved so that its tank runs at the
transistor tank's frequency there, not at lock, because the charge that the
tank's start puts on vctrl is still leaving through R1 when the step comes
(vctrl 9 mV above C1 and the tank 157 ppm slow at tt). Placed in lock at C1's
voltage, the model missed by 52.6 % at tt on the loop before the filter and
pump were resized, and by 2.0 % once started at the tank's frequency.

The loop bench then ran at the three corners on the resized filter, pump and
Icp (`signoff sim signoff/aldra.toml loop --corner CORNER`, commit fc7e1a5,
schematic). The table gives step_error_pct, the largest difference of the two
responses over 20 reference cycles in percent of the smaller of the step and
the error at the handover.

.. list-table::
   :header-rows: 1

   * - Corner
     - step_error_pct (%)
     - Run
   * - tt
     - 10.5
     - build/sim_loop_tt
   * - ss_hot
     - 22.3
     - build/sim_loop_ss_hot
   * - ff_cold
     - 11.0
     - build/sim_loop_ff_cold

At ss_hot the transistor loop corrects faster than the model, and the
difference grows by about 1.1 ps a cycle to 21 ps at the twentieth cycle. The
tank is still settling from its start when the step comes 50 ns into the run.
In the start run at the lock point, with the pump off, the tank frequency
less the share that follows vctrl falls by 0.54 MHz from 10 to 65 ns and is
still falling by about 4 kHz a nanosecond at 60 ns. The model's state holds
no such term. Over the first ten cycles after the step the transistor tank
moved by 50 MHz for each volt of vctrl, against 45 MHz/V for the model and
42.6 MHz/V from the start runs' fit, so the drift accounts for the excess.

The step was then moved to the first fb edge after 100 ns, with start runs of
120 ns, on a copy of the bench that reran only the start run at the lock point
and the step run at the same codes, against the same model parameters. The
table gives the result, with the model's Kvco or Icp doubled and halved, all
in percent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model as measured
     - Kvco x2
     - Kvco x0.5
     - Icp x2
     - Icp x0.5
   * - tt
     - 11.8
     - 33.8
     - 45.8
     - 30.8
     - 43.1
   * - ss_hot
     - 12.1
     - 27.5
     - 41.6
     - 23.7
     - 38.8

The later step meets the row at both corners and still fails every factor of
2 in the model's loop gain, so it is the next change to the loop bench. The
start run at ss_hot reads -135 ppm over 40 to 120 ns against -56 ppm over 40
to 70 ns, which confirms that the tank keeps drifting after its start. The
bench itself was not rerun at the three corners with it.
