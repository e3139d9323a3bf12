vco_cv varactor C-V at the tank and at vctrl
* ==============================================================================
* vco_cv.sp             Varactor C-V, small signal
* ==============================================================================

* Every point has a device of its own, so one AC run reads the whole curve.
* The bare nfets match one section of the varactor; the varactor cells give the
* capacitance that the tank and vctrl see. vvar_high and vvar_low are held at
* their values at tt from the bias cell.

.param vctl_ref = 0.9

* ------------------------------------------------------------------------------
* nfet C-V, Vgs from -0.6 to 1.4 V
* ------------------------------------------------------------------------------

vg00 g00 0 dc {vctl_ref + -0.6} ac 1
xm00 c00 g00 c00 c00 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc00 c00 0 {vctl_ref}
vg01 g01 0 dc {vctl_ref + -0.5} ac 1
xm01 c01 g01 c01 c01 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc01 c01 0 {vctl_ref}
vg02 g02 0 dc {vctl_ref + -0.4} ac 1
xm02 c02 g02 c02 c02 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc02 c02 0 {vctl_ref}
vg03 g03 0 dc {vctl_ref + -0.3} ac 1
xm03 c03 g03 c03 c03 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc03 c03 0 {vctl_ref}
vg04 g04 0 dc {vctl_ref + -0.2} ac 1
xm04 c04 g04 c04 c04 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc04 c04 0 {vctl_ref}
vg05 g05 0 dc {vctl_ref + -0.1} ac 1
xm05 c05 g05 c05 c05 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc05 c05 0 {vctl_ref}
vg06 g06 0 dc {vctl_ref + 0.0} ac 1
xm06 c06 g06 c06 c06 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc06 c06 0 {vctl_ref}
vg07 g07 0 dc {vctl_ref + 0.1} ac 1
xm07 c07 g07 c07 c07 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc07 c07 0 {vctl_ref}
vg08 g08 0 dc {vctl_ref + 0.2} ac 1
xm08 c08 g08 c08 c08 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc08 c08 0 {vctl_ref}
vg09 g09 0 dc {vctl_ref + 0.3} ac 1
xm09 c09 g09 c09 c09 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc09 c09 0 {vctl_ref}
vg10 g10 0 dc {vctl_ref + 0.4} ac 1
xm10 c10 g10 c10 c10 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc10 c10 0 {vctl_ref}
vg11 g11 0 dc {vctl_ref + 0.5} ac 1
xm11 c11 g11 c11 c11 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc11 c11 0 {vctl_ref}
vg12 g12 0 dc {vctl_ref + 0.6} ac 1
xm12 c12 g12 c12 c12 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc12 c12 0 {vctl_ref}
vg13 g13 0 dc {vctl_ref + 0.7} ac 1
xm13 c13 g13 c13 c13 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc13 c13 0 {vctl_ref}
vg14 g14 0 dc {vctl_ref + 0.8} ac 1
xm14 c14 g14 c14 c14 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc14 c14 0 {vctl_ref}
vg15 g15 0 dc {vctl_ref + 0.9} ac 1
xm15 c15 g15 c15 c15 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc15 c15 0 {vctl_ref}
vg16 g16 0 dc {vctl_ref + 1.0} ac 1
xm16 c16 g16 c16 c16 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc16 c16 0 {vctl_ref}
vg17 g17 0 dc {vctl_ref + 1.1} ac 1
xm17 c17 g17 c17 c17 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc17 c17 0 {vctl_ref}
vg18 g18 0 dc {vctl_ref + 1.2} ac 1
xm18 c18 g18 c18 c18 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc18 c18 0 {vctl_ref}
vg19 g19 0 dc {vctl_ref + 1.3} ac 1
xm19 c19 g19 c19 c19 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc19 c19 0 {vctl_ref}
vg20 g20 0 dc {vctl_ref + 1.4} ac 1
xm20 c20 g20 c20 c20 sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=26 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vc20 c20 0 {vctl_ref}

* ------------------------------------------------------------------------------
* Tank-referred C per side, at vctrl 0.4, 0.9 and 1.4 V
* ------------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vvar_high vvar_high 0 1.544
vvar_low  vvar_low  0 1.143
xt1 tp1 tn1 vt1 vvar_high vvar_low vdd 0 chf_xt1 varactor
xxt1k vdd 0 0 vt1 vt1 0 vvar_low chf_xt1 chf_track
vtp1 tp1 0 dc 0.95 ac 0.5
vtn1 tn1 0 dc 0.95 ac -0.5
vvt1 vt1 0 0.4
xt2 tp2 tn2 vt2 vvar_high vvar_low vdd 0 chf_xt2 varactor
xxt2k vdd 0 0 vt2 vt2 0 vvar_low chf_xt2 chf_track
vtp2 tp2 0 dc 0.95 ac 0.5
vtn2 tn2 0 dc 0.95 ac -0.5
vvt2 vt2 0 0.9
xt3 tp3 tn3 vt3 vvar_high vvar_low vdd 0 chf_xt3 varactor
xxt3k vdd 0 0 vt3 vt3 0 vvar_low chf_xt3 chf_track
vtp3 tp3 0 dc 0.95 ac 0.5
vtn3 tn3 0 dc 0.95 ac -0.5
vvt3 vt3 0 1.4

* ------------------------------------------------------------------------------
* Capacitance on vctrl, at vctrl 0.4, 0.9 and 1.4 V
* ------------------------------------------------------------------------------

xv1 tq1 tq1 vq1 vvar_high vvar_low vdd 0 chf_xv1 varactor
xxv1k vdd 0 0 vq1 vq1 0 vvar_low chf_xv1 chf_track
vtq1 tq1 0 0.95
vvq1 vq1 0 dc 0.4 ac 1
xv2 tq2 tq2 vq2 vvar_high vvar_low vdd 0 chf_xv2 varactor
xxv2k vdd 0 0 vq2 vq2 0 vvar_low chf_xv2 chf_track
vtq2 tq2 0 0.95
vvq2 vq2 0 dc 0.9 ac 1
xv3 tq3 tq3 vq3 vvar_high vvar_low vdd 0 chf_xv3 varactor
xxv3k vdd 0 0 vq3 vq3 0 vvar_low chf_xv3 chf_track
vtq3 tq3 0 0.95
vvq3 vq3 0 dc 1.4 ac 1

.control
set num_threads=1
ac lin 1 1.6e9 1.6e9
let w = 2 * pi * 1.6e9
let cv = vector(21)
let cv[0] = -imag(i(vg00)) / w
let cv[1] = -imag(i(vg01)) / w
let cv[2] = -imag(i(vg02)) / w
let cv[3] = -imag(i(vg03)) / w
let cv[4] = -imag(i(vg04)) / w
let cv[5] = -imag(i(vg05)) / w
let cv[6] = -imag(i(vg06)) / w
let cv[7] = -imag(i(vg07)) / w
let cv[8] = -imag(i(vg08)) / w
let cv[9] = -imag(i(vg09)) / w
let cv[10] = -imag(i(vg10)) / w
let cv[11] = -imag(i(vg11)) / w
let cv[12] = -imag(i(vg12)) / w
let cv[13] = -imag(i(vg13)) / w
let cv[14] = -imag(i(vg14)) / w
let cv[15] = -imag(i(vg15)) / w
let cv[16] = -imag(i(vg16)) / w
let cv[17] = -imag(i(vg17)) / w
let cv[18] = -imag(i(vg18)) / w
let cv[19] = -imag(i(vg19)) / w
let cv[20] = -imag(i(vg20)) / w
let vgs = vector(21) * 0.1 - 0.6
let slope = (cv[1,20] - cv[0,19]) / 0.1
let cv_max_ff = maximum(cv) * 1e15
let cv_min_ff = minimum(cv) * 1e15
let cv_slope_ff_v = maximum(slope) * 1e15
let k = 0
let cv_steep_vgs = 0
while k < 20
  if slope[k] >= maximum(slope)
    let cv_steep_vgs = vgs[k] + 0.05
  end
  let k = k + 1
end
let cv_alpha_v = 2 * maximum(slope) / (maximum(cv) - minimum(cv))
let ctank_04_ff = -imag(i(vtp1)) / 0.5 / w * 1e15
let ctank_09_ff = -imag(i(vtp2)) / 0.5 / w * 1e15
let ctank_14_ff = -imag(i(vtp3)) / 0.5 / w * 1e15
print cv_max_ff cv_min_ff cv_slope_ff_v cv_steep_vgs cv_alpha_v
print ctank_04_ff ctank_09_ff ctank_14_ff

ac lin 1 1e6 1e6
let cvctrl_04_pf = -imag(i(vvq1)) / (2 * pi * 1e6) * 1e12
let cvctrl_09_pf = -imag(i(vvq2)) / (2 * pi * 1e6) * 1e12
let cvctrl_14_pf = -imag(i(vvq3)) / (2 * pi * 1e6) * 1e12
print cvctrl_04_pf cvctrl_09_pf cvctrl_14_pf
.endc
.end
