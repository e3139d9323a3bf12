* tank_loss parallel loss of the tank's parts at 1.6 GHz
* ==============================================================================
* tank_loss.sp          Loss conductance of coil, bank and varactor
* ==============================================================================

* benches/tank.py includes this deck after the kit's models and the cells, and
* sets band, freq, cm (the tank's DC point from benches/core_gneg.sp) and the
* width and length of the resistor on each varactor gate, read from the
* netlist. Each part has tank nodes of its own, driven by 0.5 V in opposite
* phase at cm, so (i(vXtn) - i(vXtp)) / 2 is its differential admittance. The
* varactor's gates are biased by the bias cell and vctrl is fed from vmid, as
* in the pump's hold.
*
* Under the differential drive the gate currents of the two sides cancel on
* vvar_high and vvar_low, which stay at AC ground, so the power in a gate
* resistor is |v(gate) - v(vvar)|^2 / (2 R). R comes from a DC run of a copy of
* each resistor.

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Coil
* ------------------------------------------------------------------------------

xcoil ctp cct ctn coil
vctp  ctp 0 dc {cm} ac 0.5
vctn  ctn 0 dc {cm} ac 0.5 180

* ------------------------------------------------------------------------------
* Bank at the band code
* ------------------------------------------------------------------------------

xbank btp btn b0 b1 b2 b3 b4 vdd 0 cap_bank
vbtp  btp 0 dc {cm} ac 0.5
vbtn  btn 0 dc {cm} ac 0.5 180
vb0   b0  0 {vdd * (band - 2 * floor(band / 2))}
vb1   b1  0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2   b2  0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3   b3  0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4   b4  0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}

* ------------------------------------------------------------------------------
* Varactor with its gate network, biased by the bias cell
* ------------------------------------------------------------------------------

xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xfeed vctrl vmid 0 sky130_fd_pr__res_high_po W=1.41 L=7.7 mult=1 m=1
xvar  vtp vtn vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk  vdd 0 ibias vctrl vmid 0 vvar_low chf chf_track
vvtp  vtp 0 dc {cm} ac 0.5
vvtn  vtn 0 dc {cm} ac 0.5 180

* ------------------------------------------------------------------------------
* Copies of the gate resistors, 1 V across each
* ------------------------------------------------------------------------------

xrgp  rgp  0 0 sky130_fd_pr__res_high_po W={w_gp}  L={l_gp}  mult=1 m=1
xrgn  rgn  0 0 sky130_fd_pr__res_high_po W={w_gn}  L={l_gn}  mult=1 m=1
xrgpl rgpl 0 0 sky130_fd_pr__res_high_po W={w_gpl} L={l_gpl} mult=1 m=1
xrgnl rgnl 0 0 sky130_fd_pr__res_high_po W={w_gnl} L={l_gnl} mult=1 m=1
xrgpf rgpf 0 0 sky130_fd_pr__res_high_po W={w_gpf} L={l_gpf} mult=1 m=1
xrgnf rgnf 0 0 sky130_fd_pr__res_high_po W={w_gnf} L={l_gnf} mult=1 m=1
vrgp  rgp  0 1
vrgn  rgn  0 1
vrgpl rgpl 0 1
vrgnl rgnl 0 1
vrgpf rgpf 0 1
vrgnf rgnf 0 1

.csparam freq = {freq}

.control
set num_threads=1
op
let vm = v(vmid)
let vh = v(vvar_high)
let vl = v(vvar_low)
echo bias $&vm $&vh $&vl
let r_gp  = -1 / i(vrgp)
set r_gp = "$&r_gp"
let r_gn  = -1 / i(vrgn)
set r_gn = "$&r_gn"
let r_gpl = -1 / i(vrgpl)
set r_gpl = "$&r_gpl"
let r_gnl = -1 / i(vrgnl)
set r_gnl = "$&r_gnl"
let r_gpf = -1 / i(vrgpf)
set r_gpf = "$&r_gpf"
let r_gnf = -1 / i(vrgnf)
set r_gnf = "$&r_gnf"
echo resistors $&r_gp $&r_gn $&r_gpl $&r_gnl $&r_gpf $&r_gnf

ac lin 1 $&freq $&freq
let g_coil = real((i(vctn) - i(vctp)) / 2)
let g_bank = real((i(vbtn) - i(vbtp)) / 2)
let g_var  = real((i(vvtn) - i(vvtp)) / 2)
let p_gp  = mag(v(xvar.gp)  - v(vvar_high))^2 / $r_gp
let p_gn  = mag(v(xvar.gn)  - v(vvar_high))^2 / $r_gn
let p_gpl = mag(v(xvar.gpl) - v(vvar_low))^2 / $r_gpl
let p_gnl = mag(v(xvar.gnl) - v(vvar_low))^2 / $r_gnl
let p_gpf = mag(v(xvar.gpf) - v(vvar_high))^2 / $r_gpf
let p_gnf = mag(v(xvar.gnf) - v(vvar_high))^2 / $r_gnf
let g_gate = p_gp + p_gn + p_gpl + p_gnl + p_gpf + p_gnf
echo loss $&g_coil $&g_bank $&g_var $&g_gate
.endc

.end
