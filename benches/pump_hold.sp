pump hold switch bringing C1 back to vmid from each rail
* ==============================================================================
* pump_hold.sp          Hold release of the filter from either rail
* ==============================================================================

* With hold asserted and the pump disabled, vctrl and C1 start at a rail and
* return to vmid through the hold switch, R1 and the source impedance of vmid.
* The figures are the times for C1 to come within 10 mV of vmid, and the
* offset left at the end of the run. C1 settles with a time constant of
* several microseconds, so this deck runs as a make target, not in CI.

.include benches/drivers.spice

.param side   = 0

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and feedback held low through their drivers
* ------------------------------------------------------------------------------

vrefclk refclk 0 0
xrefdrv refclk ref vdd 0 clock_drive
vfbclk fbclk 0 0
xfbdrv fbclk fb vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Blocks under test, with the varactor as the other load on vctrl
* ------------------------------------------------------------------------------

xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb vctrl icp vmid vdd 0 charge_pump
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

.control
set num_threads=1
option method=trap
save v(vctrl) v(xlf.zero) v(vmid)

tran 20n 80u 0 20n
rusage time
meas tran c1_low_end find v(xlf.zero) at=79.9u > /dev/null
meas tran vmid_low_end find v(vmid) at=79.9u > /dev/null
let near = vmid_low_end - 0.01
meas tran hold_low_at when v(xlf.zero)=$&near rise=1 > /dev/null
let hold_from_low_ns = hold_low_at * 1e9
let hold_low_offset_mv = (c1_low_end - vmid_low_end) * 1000
echo "hold_from_low_ns = $&hold_from_low_ns"
echo "hold_low_offset_mv = $&hold_low_offset_mv"

alterparam side = 1
reset
tran 20n 80u 0 20n
rusage time
meas tran c1_high_end find v(xlf.zero) at=79.9u > /dev/null
meas tran vmid_high_end find v(vmid) at=79.9u > /dev/null
let near = vmid_high_end + 0.01
meas tran hold_high_at when v(xlf.zero)=$&near fall=1 > /dev/null
let hold_from_high_ns = hold_high_at * 1e9
let hold_high_offset_mv = (c1_high_end - vmid_high_end) * 1000
echo "hold_from_high_ns = $&hold_from_high_ns"
echo "hold_high_offset_mv = $&hold_high_offset_mv"
.endc

.end
