* ==============================================================================
* vco.spice             Push-push LC oscillator with its tank loads
* ==============================================================================

* The ports add tp and tn after ck, because the amplitude detector at the top
* level senses the tank nodes. vmid, ibias (the bias cell's spare 10 uA) and
* track (from the logic, high while the loop tracks) serve chf_track, which
* holds vctrl near vmid in service through the varactor's fixed section.
*
* Wire loads are estimates for the leads of a tank beside a 250 um coil, at
* 0.2 fF/um for the wide top-metal tank leads and 0.1 fF/um for the rest: tp
* and tn run about 50 um from the coil leads to the core, the varactor and the
* bank's edge, ct runs about 100 um to the TIA's coupling capacitor, and vctrl
* runs about 50 um from the block edge to the varactor. The bank is drawn, so
* its own tp and tn sheets are in its extracted netlist and not here. ckd
* carries the 3 fF that ck has in the divider level, so the dummy stays
* matched.

.subckt vco vdd vss vctrl vvar_high vvar_low vmid ibias track en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------

xcore  vdd vss tp tn en gm0 gm1 gm2 gm3 vco_core
xvar   tp tn vctrl vvar_high vvar_low vdd vss chf varactor
xtrk   vdd vss ibias vctrl vmid track vvar_low chf chf_track
xbank  tp tn b0 b1 b2 b3 b4 vdd vss cap_bank
xcoil  tp ct tn coil

* ------------------------------------------------------------------------------
* Divider tap on tp, matched dummy on tn
* ------------------------------------------------------------------------------

xbuf   vdd vss tp ck tank_buf
xbufd  vdd vss tn ckd tank_buf
xdivd  vdd vss ckd qd qbd tspc_div2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_tp     tp     vss 10f
cw_tn     tn     vss 10f
cw_ct     ct     vss 10f
cw_vctrl  vctrl  vss 5f
cw_ckd    ckd    vss 3f

.ends vco
