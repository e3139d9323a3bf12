* Tank from a supply ramp with vco_en held low and gm at 15
* ==============================================================================
* vco_off.sp            Oscillator enable against a supply ramp
* ==============================================================================

* benches/tank.py includes this deck after the kit's models and the cells, and
* sets enable (0 or 1), band, ramp, hold, quiet_high and quiet_low. Every
* control input of the oscillator rises with the supply, as the logic's outputs
* would, and vctrl follows the bias cell's vmid as in the pump's hold. The kick
* at the end of the ramp is the same as in the other tank runs, so a tank that
* can start is started, and with enable at 0 it must ring down.

.include ../spice/vco.spice
.include vco_loads.spice

vset   vset vmid 0
ikick  xvco.xvar.gn xvco.xvar.gp pulse(0 3m {ramp} 100p 100p 300p 1)

* The varactor's gate filter starts at its settled levels, the vvar values of
* the operating point at full supply, because it takes tens of microseconds to
* settle from the supply ramp, far longer than this run.
.ic v(xvco.xvar.quiet_high)={quiet_high} v(xvco.xvar.quiet_low)={quiet_low}

.csparam enable = {enable}
.csparam band   = {band}
.csparam ramp   = {ramp}
.csparam stop   = {ramp + hold}

.options method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* control levels
let vsup   = @vdd[dc]
let level  = enable * vsup
let level0 = vsup * (band - 2 * floor(band / 2))
let level1 = vsup * (floor(band / 2) - 2 * floor(band / 4))
let level2 = vsup * (floor(band / 4) - 2 * floor(band / 8))
let level3 = vsup * (floor(band / 8) - 2 * floor(band / 16))
let level4 = vsup * (floor(band / 16) - 2 * floor(band / 32))

* The DC values go to 0 as well, because a source with a DC value keeps it in
* the operating point whatever its waveform.
alter vdd  dc = 0
alter ven  dc = 0
alter vgm0 dc = 0
alter vgm1 dc = 0
alter vgm2 dc = 0
alter vgm3 dc = 0
alter vb0  dc = 0
alter vb1  dc = 0
alter vb2  dc = 0
alter vb3  dc = 0
alter vb4  dc = 0

* supply ramp
alter @vdd[pwl]  = [ 0 0 $&ramp $&vsup   1 $&vsup ]
alter @ven[pwl]  = [ 0 0 $&ramp $&level  1 $&level ]
alter @vgm0[pwl] = [ 0 0 $&ramp $&vsup   1 $&vsup ]
alter @vgm1[pwl] = [ 0 0 $&ramp $&vsup   1 $&vsup ]
alter @vgm2[pwl] = [ 0 0 $&ramp $&vsup   1 $&vsup ]
alter @vgm3[pwl] = [ 0 0 $&ramp $&vsup   1 $&vsup ]
alter @vb0[pwl]  = [ 0 0 $&ramp $&level0 1 $&level0 ]
alter @vb1[pwl]  = [ 0 0 $&ramp $&level1 1 $&level1 ]
alter @vb2[pwl]  = [ 0 0 $&ramp $&level2 1 $&level2 ]
alter @vb3[pwl]  = [ 0 0 $&ramp $&level3 1 $&level3 ]
alter @vb4[pwl]  = [ 0 0 $&ramp $&level4 1 $&level4 ]

* 60 steps a tank cycle near 1.6 GHz
tran 10p $&stop 0 10p
wrdata vco_off.txt v(tp) v(tn) v(vdd) v(en) v(vmid) v(xvco.xcore.ns) i(vdd)
.endc

.end
