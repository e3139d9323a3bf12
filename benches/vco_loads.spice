* ==============================================================================
* vco_loads.spice       Oscillator level with its real loads
* ==============================================================================

* Shared by the tuning and tank benches, which alter the band and gm sources,
* add their own vset source and read the nodes of xvco. vset stands for the
* loop holding vctrl: it reaches vctrl through 2 kohm beside the loop filter,
* which brings vctrl back within about 20 ns after the tank starts, so the
* static f(vctrl) is what a run measures. The varactor cell returns its own
* 3.2 GHz current, so the feed does not touch the harmonic.

xvco  vdd 0 vctrl vvar_high vvar_low vmid ibias track en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn vco
vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* divider stage on ck, amplitude detector inputs of about 10 fF each
xdiv   vdd 0 ck ck2 ck2b tspc_div2
xamp_p tp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xamp_n tn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* centre tap into the output path
xtia  vdd 0 ct tia_out tia
xbuf  vdd 0 tia_out ck_out out_buffer
xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

* vctrl on the loop filter, held by vset
xfilter vctrl 0 loop_filter
xfeed   vctrl vset 0 sky130_fd_pr__res_high_po W=1.41 L=7.7 mult=1 m=1

* bias cell, and the pump off and out of hold
xbias  vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpump  vdd 0 0 vdd 0 vdd vctrl icp vmid 0 0 charge_pump

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

ven  en  0 {vdd}
* track low, as in calibration: chf_track holds chf at its reset
vtrack track 0 0
vgm0 gm0 0 0
vgm1 gm1 0 0
vgm2 gm2 0 0
vgm3 gm3 0 0
vb0  b0  0 0
vb1  b1  0 0
vb2  b2  0 0
vb3  b3  0 0
vb4  b4  0 0
