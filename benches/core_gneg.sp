* core_gneg pair's differential conductance at the tank's DC point
* ==============================================================================
* core_gneg.sp          Small-signal conductance of the pair
* ==============================================================================

* benches/tank.py includes this deck after the kit's models and the cells, and
* sets gm (the code) and freq. A copy of the core with the coil, on a supply of
* its own, finds the tank's DC point, where tp, tn and ct meet through the
* coil. The core under test is driven there by 0.5 V on each node in opposite
* phase, so (i(vtn) - i(vtp)) / 2 is its differential admittance.

vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vgm0 gm0 0 {vdd * (gm - 2 * floor(gm / 2))}
vgm1 gm1 0 {vdd * (floor(gm / 2) - 2 * floor(gm / 4))}
vgm2 gm2 0 {vdd * (floor(gm / 4) - 2 * floor(gm / 8))}
vgm3 gm3 0 {vdd * (floor(gm / 8) - 2 * floor(gm / 16))}

* ------------------------------------------------------------------------------
* DC point
* ------------------------------------------------------------------------------

vddc    vddc 0 {vdd}
xdc     vddc 0 dtp dtn en gm0 gm1 gm2 gm3 vco_core
xdccoil dtp dct dtn coil

* ------------------------------------------------------------------------------
* Core under test
* ------------------------------------------------------------------------------

xcore vdd 0 tp tn en gm0 gm1 gm2 gm3 vco_core
vtp   tp  0 dc {vdd / 2} ac 0.5
vtn   tn  0 dc {vdd / 2} ac 0.5 180

.csparam freq = {freq}

.control
set num_threads=1
op
let cm = v(dtp)
let idc = -i(vddc)
echo point $&cm $&idc
alter vtp dc = $&cm
alter vtn dc = $&cm
ac lin 1 $&freq $&freq
let y = (i(vtn) - i(vtp)) / 2
let g = real(y)
let c = imag(y) / (2 * pi * frequency)
echo core $&g $&c
.endc

.end
