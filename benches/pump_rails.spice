* ==============================================================================
* pump_rails.spice      Pump and filter held at a rail by the PFD
* ==============================================================================

* vctrl starts at a rail with the phase detector asking to leave it: fb runs
* at 90 MHz for the low rail (UP) and 110 MHz for the high one (DN). The
* operating point holds vctrl at the rail, so the servo starts where a railed
* loop leaves it. The figures are the times for C1, which holds the loop's
* state under the ripple on vctrl, to reach vmid from each rail. A trapped
* pump never gets there and fails the measure.

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and feedback through drivers
* ------------------------------------------------------------------------------

vrefclk refclk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xrefdrv refclk ref vdd 0 clock_drive
vfbclk fbclk 0 pulse(0 {vdd} 3n 50p 50p {tfb/2-50p} {tfb})
xfbdrv fbclk fb vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Blocks under test, with the varactor as the other load on vctrl
* ------------------------------------------------------------------------------

xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb vctrl icp vmid 0 vdd charge_pump
xlf   vctrl 0 loop_filter
xvar  vmid vmid vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk  vdd 0 ibias vctrl vmid 0 vvar_low chf chf_track

cwref   ref   0 20f
cwfb    fb    0 15f
cwup    up    0 5f
cwupb   upb   0 5f
cwdn    dn    0 5f
cwdnb   dnb   0 5f
cwvctrl vctrl 0 20f
cwicp   icp   0 10f
cwvmid  vmid  0 10f
cwvvar_high vvar_high 0 10f
cwvvar_low vvar_low 0 10f
cwvref  vref  0 10f

.ic v(vctrl)={side*vdd} v(xlf.zero)={side*vdd}
