ALDRA amplitude detector: threshold and settling of amp_hi
* ==============================================================================
* amp_det.sp            Amplitude detector threshold, settling and loading
* ==============================================================================

.include benches/drivers.spice

.param vcm     = {vdd/2}
.param fosc    = 1.6e9
.param astart  = 0.35
.param astop   = 0.65
.param tstart  = 50n
.param tramp   = 1500n
.param rtank   = 100
.param above   = 0.1
.param below   = 0.01
.param tsettle = 100n
.param tafter  = 150n

.csparam vcm    = {vcm}
.csparam fosc   = {fosc}
.csparam astart = {astart}
.csparam astop  = {astop}
.csparam tstart = {tstart}
.csparam tramp  = {tramp}
.csparam rtank  = {rtank}
.csparam vsup   = {vdd}
.csparam above  = {above}
.csparam below  = {below}
.csparam tsettle = {tsettle}
.csparam tafter = {tafter}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdet   vdet  0 {vdd}
vclk   vclk  0 {vdd}

* vref from the bias cell. The detector takes mid-supply from its own divider.
xbias  vdet 0 vdet ibias icp vmid vvar_high vvar_low vref bias
cw_icp  icp  0 10f
cw_vmid vmid 0 10f
cw_vvar_high vvar_high 0 10f
cw_vvar_low  vvar_low  0 10f
cw_vref vref 0 10f

* ------------------------------------------------------------------------------
* Tank nodes
* ------------------------------------------------------------------------------

* Antiphase sines, each through the tank's own impedance. The threshold is
* read as the source amplitude, which the detector's load lowers by under
* 0.5 %. The amplitude rises only 2 mV in each reference cycle, because the
* hold capacitor's charging current lowers the held peak. At 10 mV a cycle
* this read as 40 mV of hysteresis between rising and falling sweeps.
.func swing(t) {astart + (astop - astart)*min(max(t - tstart, 0), tramp)/tramp}
btp  srcp 0 v = {vcm} + swing(time)*sin(2*pi*fosc*time)
btn  srcn 0 v = {vcm} - swing(time)*sin(2*pi*fosc*time)
rtp  srcp tp {rtank}
rtn  srcn tn {rtank}

* ------------------------------------------------------------------------------
* Reference clock and detector
* ------------------------------------------------------------------------------

vrefclk  clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk     clks clk vclk 0 clock_drive
xdet     vdet 0 tp tn vref clk amp_hi amp_det

* estimated wire loads
cw_clk    clk    0 20f
cw_amp_hi amp_hi 0 10f

.options method=trap

.control
set num_threads=1

let tstep = 1/(50*fosc)
let tstop = tstart + tramp + 20e-9

* Vectors that outlive the first run are made here, in the const plot
let threshold = 0
let high_swing = 0
let low_swing = 0
let rise_low = 0
let rise_high = 0
let tedge = 0
let fall_worst = -1
let rise_worst = -1
let fall_failed = 0
let rise_failed = 0
let tstop_step = tsettle + 10e-9 + tafter

tran $&tstep $&tstop 0 $&tstep
rusage time

* Measures start at -1, because a meas that finds nothing keeps the old value.
let thigh  = -1
let lowbeg = -1
meas tran lowbeg find v(amp_hi) at=tstart > /dev/null
meas tran thigh when v(amp_hi)=vsup/2 rise=1 from=tstart > /dev/null

if lowbeg gt vsup/2
  echo "amp_det: amp_hi is already high at the lowest swing, no threshold"
else
  if thigh lt 0
    echo "amp_det: amp_hi never rose over the swept range, no threshold"
  else
    let threshold_mv = 1000*(astart + (astop - astart)*(thigh - tstart)/tramp)
    let threshold = threshold_mv/1000
    let target_mv = 1000*(v(vref)[0] - vsup/2)
    let threshold_error_pct = 100*(threshold_mv - target_mv)/target_mv
    echo "threshold_mv = $&threshold_mv"
    echo "threshold_error_pct = $&threshold_error_pct"
  end
end

* Large-signal input capacitance of tp at mid-sweep, over whole cycles
let tmid  = tstart + tramp/2
let tend  = tmid + 8/fosc
let omega = 2*pi*fosc
let vac   = v(tp) - vcm
let iin   = (v(srcp) - v(tp))/rtank
let vcos  = vac*cos(omega*time)
let vsin  = vac*sin(omega*time)
let icos  = iin*cos(omega*time)
let isin  = iin*sin(omega*time)
meas tran avcos integ vcos from=tmid to=tend > /dev/null
meas tran avsin integ vsin from=tmid to=tend > /dev/null
meas tran aicos integ icos from=tmid to=tend > /dev/null
meas tran aisin integ isin from=tmid to=tend > /dev/null
let cin_tp_ff = (-aisin*avcos + aicos*avsin)/(avcos*avcos + avsin*avsin)/omega*1e15
echo "cin_tp_ff = $&cin_tp_ff"

* Supply power over ten reference cycles, with the bias cell
let tpow = tstart + 100e-9
meas tran idet avg i(vdet) from=tstart to=tpow > /dev/null
let power_mw = -1000*vsup*idet
echo "power_mw = $&power_mw"

* Settling after a step of the tank amplitude across the threshold, from
* above + threshold down to threshold - below and back up, with the step at
* four phases of the reference. The worst over the phases is printed.
if threshold le 0
  echo "amp_det: no threshold, so no settling"
  let fall_failed = 1
  let rise_failed = 1
  quit 1
end
let high_swing = threshold + above
let low_swing = threshold - below
let rise_low = threshold - above
let rise_high = threshold + below
destroy all
foreach phase 0 2.5e-9 5e-9 7.5e-9
  let tedge = tsettle + $phase
  alterparam tstart = $&tedge
  alterparam tramp = 10p
  alterparam astart = $&high_swing
  alterparam astop = $&low_swing
  reset
  tran $&tstep $&tstop_step 0 $&tstep
  rusage time
  let before = -1
  let tcross = -1
  meas tran before find v(amp_hi) at=tedge > /dev/null
  meas tran tcross when v(amp_hi)=vsup/2 fall=1 from=tedge > /dev/null
  if before lt vsup/2
    echo "amp_det: amp_hi low before the falling step"
    let fall_failed = 1
  end
  if tcross lt 0
    echo "amp_det: amp_hi never fell after the falling step"
    let fall_failed = 1
  else
    if tcross - tedge gt fall_worst
      let fall_worst = tcross - tedge
    end
  end
  destroy all

  alterparam astart = $&rise_low
  alterparam astop = $&rise_high
  reset
  tran $&tstep $&tstop_step 0 $&tstep
  rusage time
  let before = -1
  let tcross = -1
  meas tran before find v(amp_hi) at=tedge > /dev/null
  meas tran tcross when v(amp_hi)=vsup/2 rise=1 from=tedge > /dev/null
  if before gt vsup/2
    echo "amp_det: amp_hi high before the rising step"
    let rise_failed = 1
  end
  if tcross lt 0
    echo "amp_det: amp_hi never rose after the rising step"
    let rise_failed = 1
  else
    if tcross - tedge gt rise_worst
      let rise_worst = tcross - tedge
    end
  end
  destroy all
end

* A failed step prints 1 s, which no limit passes
if fall_failed gt 0
  let fall_worst = 1
end
if rise_failed gt 0
  let rise_worst = 1
end
let fall_settle_ns = fall_worst*1e9
let rise_settle_ns = rise_worst*1e9
let fall_settle_cycles = fall_worst/10e-9
let rise_settle_cycles = rise_worst/10e-9
echo "fall_settle_ns = $&fall_settle_ns"
echo "fall_settle_cycles = $&fall_settle_cycles"
echo "rise_settle_ns = $&rise_settle_ns"
echo "rise_settle_cycles = $&rise_settle_cycles"
.endc

.end
