div_buffer tank_buf clock edges and input coupling
* ==============================================================================
* div_buffer.sp         tank_buf clock edges and input high-pass
* ==============================================================================

.include spice/divider.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param amp   = 0.25
.param fin   = 1.9e9
.param vcm   = 0.9
.param rtank = 100
.csparam fin = {fin}
.csparam vsup = {vdd}
.csparam vcm = {vcm}

* ------------------------------------------------------------------------------
* Tank node, buffer and divider
* ------------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vtp  srcp 0 dc {vcm} ac 1 sin({vcm} {amp} {fin})
rtp  srcp tp {rtank}
xbuf vdd 0 tp ck tank_buf
xdiv vdd 0 ck fb divider
cw_fb fb 0 15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Clock edges and duty, one ck cycle after the 40th input cycle
let tmax  = 1/(200*fin)
let tstop = 48/fin
tran $&tmax $&tstop

let tstart = 40/fin
let a10 = -1
let a50 = -1
let a90 = -1
let b90 = -1
let b50 = -1
let b10 = -1
meas tran a10 when v(ck)=0.1*vsup rise=1 td=tstart > /dev/null
meas tran a50 when v(ck)=0.5*vsup rise=1 td=a10 > /dev/null
meas tran a90 when v(ck)=0.9*vsup rise=1 td=a10 > /dev/null
meas tran b90 when v(ck)=0.9*vsup fall=1 td=a90 > /dev/null
meas tran b50 when v(ck)=0.5*vsup fall=1 td=b90 > /dev/null
meas tran b10 when v(ck)=0.1*vsup fall=1 td=b90 > /dev/null
let missing = (a10 lt 0) + (a50 lt 0) + (a90 lt 0) + (b90 lt 0) + (b50 lt 0) + (b10 lt 0)

if missing gt 0
  echo "div_buffer: ck does not swing from rail to rail, no edge figures"
else
  let ck_rise_ps  = (a90 - a10)*1e12
  let ck_fall_ps  = (b10 - b90)*1e12
  let ck_duty_pct = (b50 - a50)*fin*100
  echo "ck_rise_ps = $&ck_rise_ps"
  echo "ck_fall_ps = $&ck_fall_ps"
  echo "ck_duty_pct = $&ck_duty_pct"
end

* Share of the tank swing that reaches the gate, and the high-pass corner
ac dec 20 1e7 1e10
let gate_gain = mag(v(xbuf.gate)/v(tp))
let fcorner = -1
let g13 = -1
let g19 = -1
meas ac fcorner when gate_gain=0.707 rise=1 > /dev/null
meas ac g13 find gate_gain at=1.3e9 > /dev/null
meas ac g19 find gate_gain at=1.9e9 > /dev/null
if (fcorner lt 0) + (g13 lt 0) + (g19 lt 0) gt 0
  echo "div_buffer: gate response not found, no coupling figures"
else
  let highpass_mhz = fcorner/1e6
  echo "highpass_mhz = $&highpass_mhz"
  echo "gate_gain_1g3 = $&g13"
  echo "gate_gain_1g9 = $&g19"
end
.endc

.end
