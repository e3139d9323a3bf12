divider tank_buf and divide-by-16 from a sinusoidal tank node
* ==============================================================================
* divider.sp            Divider path from a tank node to the PFD
* ==============================================================================

.include spice/divider.spice
.include benches/drivers.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param amp   = 0.5
.param fin   = 1.6e9
.param vcm   = 0.9
.param rtank = 100
.csparam fin = {fin}
.csparam vsup = {vdd}
.csparam rtank = {rtank}
.csparam vcm = {vcm}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* One source a block, for the power split.
vbuf   vbuf   0 {vdd}
vdiv   vdiv   0 {vdd}
vdummy vdummy 0 {vdd}
vpfd   vpfd   0 {vdd}

* ------------------------------------------------------------------------------
* Tank nodes
* ------------------------------------------------------------------------------

* tp and tn in antiphase, each through the tank's own impedance. Only tp
* carries the AC source of the input capacitance run.
vtp srcp 0 dc {vcm} ac 1 sin({vcm} {amp} {fin})
vtn srcn 0 dc {vcm} sin({vcm} {-amp} {fin})
rtp srcp tp {rtank}
rtn srcn tn {rtank}

* ------------------------------------------------------------------------------
* Divider path and dummy
* ------------------------------------------------------------------------------

xbuf   vbuf   0 tp  ck  tank_buf
xdiv   vdiv   0 ck  fb  divider

xdbuf  vdummy 0 tn  ckd tank_buf
xddiv  vdummy 0 ckd qd  qdb tspc_div2
cw_ckd ckd    0 3f

* ------------------------------------------------------------------------------
* fb load
* ------------------------------------------------------------------------------

* The PFD's fb input and the top level's fb route. ref runs at the fb
* frequency, so the PFD works as it will in lock.
vref   refs 0 pulse(0 {vdd} {2n} 50p 50p {8/fin - 50p} {16/fin})
xref   refs ref vpfd 0 clock_drive
xpfd   vpfd 0 ref fb up upb dn dnb pfd
cw_fb  fb 0 15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Transient
let tmax  = 1/(200*fin)
let tstop = 7*16/fin + 2n
tran $&tmax $&tstop

* Measures start at -1, because a meas that finds nothing keeps the old value.
* Their own output goes to /dev/null, so only the figures below print.
let tin1 = -1
let tin2 = -1
let tfb1 = -1
let tfb2 = -1
let trise = -1
let tfall = -1

* Division ratio from counted edges
meas tran tin1 when v(tp)=vcm rise=20 > /dev/null
meas tran tin2 when v(tp)=vcm rise=84 > /dev/null
meas tran tfb1 when v(fb)=vsup/2 rise=2 > /dev/null
meas tran tfb2 when v(fb)=vsup/2 rise=6 > /dev/null

* fb edges, from the middle of a high phase so both ends of each edge count
let tedge = tfb1 + 4/fin
meas tran trise trig v(fb) val=0.1*vsup rise=1 td=tedge targ v(fb) val=0.9*vsup rise=1 td=tedge > /dev/null
meas tran tfall trig v(fb) val=0.9*vsup fall=1 td=tedge targ v(fb) val=0.1*vsup fall=1 td=tedge > /dev/null
let missing = (tin1 lt 0) + (tin2 lt 0) + (tfb1 lt 0) + (tfb2 lt 0) + (trise lt 0) + (tfall lt 0)

if missing gt 0
  echo "divider: fb or tp has too few edges in the run, no figures"
else
  let div_ratio = (64/(tin2 - tin1))/(4/(tfb2 - tfb1))
  echo "div_ratio = $&div_ratio"

  let fb_rise_ps = trise*1e12
  let fb_fall_ps = tfall*1e12
  echo "fb_rise_ps = $&fb_rise_ps"
  echo "fb_fall_ps = $&fb_fall_ps"

* Power over whole fb periods
  meas tran ibuf   avg i(vbuf)   from=tfb1 to=tfb2 > /dev/null
  meas tran idiv   avg i(vdiv)   from=tfb1 to=tfb2 > /dev/null
  meas tran idummy avg i(vdummy) from=tfb1 to=tfb2 > /dev/null
  let power_buf_mw   = -ibuf*vsup*1e3
  let power_div_mw   = -idiv*vsup*1e3
  let power_dummy_mw = -idummy*vsup*1e3
  let power_mw = power_buf_mw + power_div_mw + power_dummy_mw
  echo "power_buf_mw = $&power_buf_mw"
  echo "power_div_mw = $&power_div_mw"
  echo "power_dummy_mw = $&power_dummy_mw"
  echo "power_mw = $&power_mw"

* Large-signal input admittance at the fundamental, over whole input cycles.
* Phasors are taken against cos(wt) as the integral of x e^(-jwt), and the
* common factor 2/T cancels in I/V.
  let omega = 2*pi*fin
  let vac   = v(tp) - vcm
  let iin   = (v(srcp) - v(tp))/rtank
  let vcos  = vac*cos(omega*time)
  let vsin  = vac*sin(omega*time)
  let icos  = iin*cos(omega*time)
  let isin  = iin*sin(omega*time)
  meas tran avcos integ vcos from=tin1 to=tin2 > /dev/null
  meas tran avsin integ vsin from=tin1 to=tin2 > /dev/null
  meas tran aicos integ icos from=tin1 to=tin2 > /dev/null
  meas tran aisin integ isin from=tin1 to=tin2 > /dev/null
  let vre = avcos
  let vim = -avsin
  let ire = aicos
  let iim = -aisin
  let vsq = vre*vre + vim*vim
  let cin_tran_ff = (iim*vre - ire*vim)/vsq/omega*1e15
  let rin_tran_kohm = vsq/(ire*vre + iim*vim)/1e3
  echo "cin_tran_ff = $&cin_tran_ff"
  echo "rin_tran_kohm = $&rin_tran_kohm"
end

* Small-signal input capacitance at 1.6 GHz
ac lin 1 1.6e9 1.6e9
let yin = ((v(srcp) - v(tp))/rtank)/v(tp)
let cin_ff = imag(yin)/(2*pi*1.6e9)*1e15
echo "cin_ff = $&cin_ff"
.endc

.end
