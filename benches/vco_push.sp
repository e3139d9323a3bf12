* Tank frequency at one supply, vctrl held, for the supply pushing
* ==============================================================================
* vco_push.sp           Tank at one supply for the pushing
* ==============================================================================

* python/aldra/pushing.py includes this deck after the kit's models and the
* cells, and sets supply, band, gm, vctrl, stop and step. The bias cell and
* every control input sit on the same supply as the core, as in use, so vmid
* and vvar move with it. vctrl stays on vset at the lock point, as the loop
* holds it within its bandwidth.

.include ../spice/vco.spice
.include vco_loads.spice

vset   vset 0 {vctrl}
ikick  xvco.xvar.gn xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)

.csparam supply = {supply}
.csparam band   = {band}
.csparam gm     = {gm}
.csparam stop   = {stop}
.csparam step   = {step}

.options method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* control levels
let level0 = supply * (band - 2 * floor(band / 2))
let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
let level3 = supply * (floor(band / 8) - 2 * floor(band / 16))
let level4 = supply * (floor(band / 16) - 2 * floor(band / 32))
let drive0 = supply * (gm - 2 * floor(gm / 2))
let drive1 = supply * (floor(gm / 2) - 2 * floor(gm / 4))
let drive2 = supply * (floor(gm / 4) - 2 * floor(gm / 8))
let drive3 = supply * (floor(gm / 8) - 2 * floor(gm / 16))

alter vdd  dc = $&supply
alter ven  dc = $&supply
alter vb0  dc = $&level0
alter vb1  dc = $&level1
alter vb2  dc = $&level2
alter vb3  dc = $&level3
alter vb4  dc = $&level4
alter vgm0 dc = $&drive0
alter vgm1 dc = $&drive1
alter vgm2 dc = $&drive2
alter vgm3 dc = $&drive3

tran $&step $&stop 0 $&step
wrdata push.txt v(tp) v(tn) v(vdd) v(vctrl) v(vmid) v(vvar_high) v(vvar_low)
.endc

.end
