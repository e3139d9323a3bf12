* Varactor gate bias settling after a supply ramp
* ==============================================================================
* gate_settle.sp        Varactor gate settling from a supply ramp
* ==============================================================================

* benches/tank.py includes this deck after the kit's models and the cells, and
* sets supply, ramp, stop and step. The tank nodes are held at mid-supply and
* vctrl at the pump's hold level, so no RF disturbs the gates. The operating
* point at full supply gives the settled levels.

xbias  vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xvar   tq tq vq vvar_high vvar_low vdd 0 chf varactor
xtrk   vdd 0 ibias vq vmid 0 vvar_low chf chf_track
vdd    vdd 0 {supply}
vtq    tq  0 {supply / 2}
vq     vq  0 0.85
cw_vmid vmid 0 10f

.csparam supply = {supply}
.csparam half   = {supply / 2}
.csparam ramp   = {ramp}
.csparam stop   = {stop}
.csparam step   = {step}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* settled levels, and their shift from vvar in uV
op
let quiet_high = v(xvar.quiet_high)
let quiet_low  = v(xvar.quiet_low)
let gp         = v(xvar.gp)
let gn         = v(xvar.gn)
let gpl        = v(xvar.gpl)
let gnl        = v(xvar.gnl)
let chf        = v(chf)
echo settled $&quiet_high $&quiet_low $&gp $&gn $&gpl $&gnl $&chf
let shift_quiet_high = 1e6 * (quiet_high - v(vvar_high))
let shift_quiet_low  = 1e6 * (quiet_low - v(vvar_low))
let shift_gp         = 1e6 * (gp - v(vvar_high))
let shift_gn         = 1e6 * (gn - v(vvar_high))
let shift_gpl        = 1e6 * (gpl - v(vvar_low))
let shift_gnl        = 1e6 * (gnl - v(vvar_low))
let shift_chf        = 1e6 * (chf - v(xtrk.tap))
echo shift $&shift_quiet_high $&shift_quiet_low $&shift_gp $&shift_gn $&shift_gpl $&shift_gnl
echo channel $&shift_chf
destroy all

* The DC values go to 0 as well, because a source with a DC value keeps it in
* the operating point whatever its waveform.
alter vdd dc = 0
alter vtq dc = 0
alter @vdd[pwl] = [ 0 0 $&ramp $&supply 1 $&supply ]
alter @vtq[pwl] = [ 0 0 $&ramp $&half   1 $&half ]

tran $&step $&stop 0 $&step
wrdata gate_settle.txt v(xvar.quiet_high) v(xvar.quiet_low) v(xvar.gp) v(xvar.gn) v(xvar.gpl) v(xvar.gnl) v(chf)
.endc

.end
