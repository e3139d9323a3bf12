ALDRA amplitude detector: threshold of amp_hi on a rising tank swing
* ==============================================================================
* amp_det.sp            Amplitude detector threshold and tank loading
* ==============================================================================

.include benches/drivers.spice

.param vcm     = 0.9
.param fosc    = 1.6e9
.param astart  = 0.35
.param astop   = 0.65
.param tstart  = 50n
.param tramp   = 1500n
.param rtank   = 100

.csparam vcm    = {vcm}
.csparam fosc   = {fosc}
.csparam astart = {astart}
.csparam astop  = {astop}
.csparam tstart = {tstart}
.csparam tramp  = {tramp}
.csparam rtank  = {rtank}
.csparam vsup   = {vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdet   vdet  0 {vdd}
vclk   vclk  0 {vdd}

* Stands in for the bias cell's vref, 0.5 V over mid-supply. The detector
* takes mid-supply from its own divider.
vvref  vref  0 {vdd/2 + 0.5}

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
tran $&tstep $&tstop 0 $&tstep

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

* Supply power over ten reference cycles
let tpow = tstart + 100e-9
meas tran idet avg i(vdet) from=tstart to=tpow > /dev/null
let power_mw = -1000*vsup*idet
echo "power_mw = $&power_mw"
.endc

.end
