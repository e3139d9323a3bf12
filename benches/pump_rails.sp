pump recovery from each rail
* ==============================================================================
* pump_rails.sp         Pump and filter recovering from either rail
* ==============================================================================

* vctrl starts at a rail with the phase detector asking to leave it: fb runs
* at 90 MHz for the low rail (UP) and 110 MHz for the high one (DN). The
* operating point holds vctrl at the rail, so the servo starts where a railed
* loop leaves it. The figures are the times for C1, which holds the loop's
* state under the ripple on vctrl, to reach vmid from each rail. A trapped
* pump never gets there and fails the measure.

.include benches/drivers.spice

.param side   = 0
.param tfb    = 11.1111n
.param hold   = 0
.param en     = 1
.param clk    = 1

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and feedback through drivers
* ------------------------------------------------------------------------------

vrefclk refclk 0 pulse(0 {clk*vdd} 2n 50p 50p 4.95n 10n)
xrefdrv refclk ref vdd 0 clock_drive
vfbclk fbclk 0 pulse(0 {clk*vdd} 3n 50p 50p {tfb/2-50p} {tfb})
xfbdrv fbclk fb vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Blocks under test, with the varactor as the other load on vctrl
* ------------------------------------------------------------------------------

xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb vctrl icp vmid holdc enc charge_pump
vholdc holdc 0 {hold*vdd}
venc   enc   0 {en*vdd}
xlf   vctrl 0 loop_filter
xvar  vmid vmid vctrl vvar_high vvar_low vdd 0 varactor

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

tran 100p 3u 0 1n
rusage time
meas tran rise_at when v(xlf.zero)=0.9 rise=1 > /dev/null
let from_low_ns = rise_at * 1e9
echo "from_low_ns = $&from_low_ns"

alterparam side = 1
alterparam tfb = 9.0909n
reset
tran 100p 3u 0 1n
rusage time
meas tran fall_at when v(xlf.zero)=0.9 fall=1 > /dev/null
let from_high_ns = fall_at * 1e9
echo "from_high_ns = $&from_high_ns"

alterparam hold = 1
alterparam en = 0
alterparam clk = 0
foreach start 0 1
  alterparam side = $start
  reset
  tran 10n 30u 0 10n
  rusage time
  meas tran c1_end find v(xlf.zero) at=29.9u > /dev/null
  meas tran vmid_end find v(vmid) at=29.9u > /dev/null
  let settled_mv = (c1_end - vmid_end) * 1000
  if $start = 0
    let near = c1_end - 0.01
    meas tran hold_at when v(xlf.zero)=$&near rise=1 > /dev/null
    let hold_from_low_ns = hold_at * 1e9
    echo "hold_from_low_ns = $&hold_from_low_ns"
    echo "hold_low_offset_mv = $&settled_mv"
  else
    let near = c1_end + 0.01
    meas tran hold_at when v(xlf.zero)=$&near fall=1 > /dev/null
    let hold_from_high_ns = hold_at * 1e9
    echo "hold_from_high_ns = $&hold_from_high_ns"
    echo "hold_high_offset_mv = $&settled_mv"
  end
end
.endc

.end
