div_free divider with no tank signal
* ==============================================================================
* div_free.sp           Divider output with the tank node at rest
* ==============================================================================

.include spice/divider.spice

* ------------------------------------------------------------------------------
* Tank node at rest, buffer and divider
* ------------------------------------------------------------------------------

.param vcm = 0.9

vdd  vdd  0 {vdd}
vtp  srcp 0 {vcm}
rtp  srcp tp 100
xbuf vdd 0 tp ck tank_buf
xdiv vdd 0 ck fb divider
cw_fb fb 0 15f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The second buffer stage trips below the first, so with the tank at rest ck
* rests high and the divider holds its state. A dead tank then shows no fb
* edges to the band search. The run reports how far fb and ck move.
.control
set num_threads=1
tran 2.5p 80n

meas tran fbmax max v(fb) from=20n to=80n > /dev/null
meas tran fbmin min v(fb) from=20n to=80n > /dev/null
meas tran ckmin min v(ck) from=20n to=80n > /dev/null
let fb_free_swing_v = fbmax - fbmin
echo "fb_free_swing_v = $&fb_free_swing_v"
echo "ck_rest_min_v = $&ckmin"
.endc

.end
