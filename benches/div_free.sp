div_free divider with no tank signal
* ==============================================================================
* div_free.sp           Divider output with the tank node at rest
* ==============================================================================

.include spice/divider.spice

* ------------------------------------------------------------------------------
* Tank node at rest, buffer and divider
* ------------------------------------------------------------------------------

.param vcm = 0.9
.csparam vsup = {vdd}

vdd  vdd  0 {vdd}
vtp  srcp 0 {vcm}
rtp  srcp tp 100
xbuf vdd 0 tp ck tank_buf
xdiv vdd 0 ck fb divider
cw_fb fb 0 15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* With ck at the buffer's trip point the first stage's three inverting stages
* form a ring, so fb toggles with no tank signal. The run reports that rate.
.control
set num_threads=1
tran 2.5p 80n

let tfb1 = -1
let tfb2 = -1
meas tran tfb1 when v(fb)=vsup/2 rise=2 > /dev/null
meas tran tfb2 when v(fb)=vsup/2 rise=6 > /dev/null
if (tfb1 lt 0) + (tfb2 lt 0) gt 0
  echo "div_free: fb does not toggle"
  let fb_free_mhz = 0
else
  let fb_free_mhz = 4/(tfb2 - tfb1)/1e6
end
echo "fb_free_mhz = $&fb_free_mhz"
.endc

.end
