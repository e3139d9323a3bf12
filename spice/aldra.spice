* ==============================================================================
* aldra.spice           ALDRA PLL top level
* ==============================================================================

* Wire loads are estimates at 0.1 fF/um of mid-level metal for a floorplan of
* about 400 x 300 um. They go once the top level is drawn and extracted.

.subckt aldra vdd vss ref bias_en vco_en cp_en hold track
+ band0 band1 band2 band3 band4 gm0 gm1 gm2 gm3 ck_out fb amp_hi

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias  vdd vss bias_en ibias icp vmid vvar_high vvar_low vref bias

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

xpfd    vdd vss ref fb up upb dn dnb pfd
xpump   vdd vss up upb dn dnb vctrl icp vmid hold cp_en charge_pump
xfilter vctrl vss loop_filter

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

xvco vdd vss vctrl vvar_high vvar_low vmid ibias track vco_en gm0 gm1 gm2 gm3 band0 band1 band2 band3 band4
+ ct ck tp tn vco
xdiv vdd vss ck fb divider

* ------------------------------------------------------------------------------
* Amplitude detector and clock output
* ------------------------------------------------------------------------------

xamp vdd vss tp tn vref ref amp_hi amp_det
xtia vdd vss ct tia_out tia
xbuf vdd vss tia_out ck_out out_buffer

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_ref    ref    vss 20f
cw_fb     fb     vss 15f
cw_up     up     vss 5f
cw_upb    upb    vss 5f
cw_dn     dn     vss 5f
cw_dnb    dnb    vss 5f
cw_vctrl  vctrl  vss 20f
cw_icp    icp    vss 10f
cw_vmid   vmid   vss 10f
cw_vvar_high vvar_high vss 10f
cw_vvar_low  vvar_low  vss 10f
cw_vref   vref   vss 10f
cw_tia    tia_out vss 3f
cw_amp_hi amp_hi vss 10f

.ends aldra
