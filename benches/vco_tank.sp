vco_tank amplitude, second harmonic and power against the gm code
* ==============================================================================
* vco_tank.sp           Tank amplitude, a2 and power per gm code
* ==============================================================================

* The core has a supply of its own here, so its power is read apart from the
* buffers. Each gm code runs 40 ns from a kick and is measured over 16 cycles
* after 25 ns. The table is echoed, not printed as figures.

.include build/netlist/coil.spice

.param band    = 13
.param vctl_dc = 0.86

* ------------------------------------------------------------------------------
* Tank as in vco.spice
* ------------------------------------------------------------------------------

vdd    vdd  0 {vdd}
vddc   vddc 0 {vdd}
xcore  vddc 0 tp tn en gm0 gm1 gm2 gm3 vco_core
xvar   tp tn vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk   vdd 0 ibias vctrl vmid 0 vvar_low chf chf_track
xbank  tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank
xcoil  tp ct tn coil
xbufp  vdd 0 tp ck tank_buf
xbufn  vdd 0 tn ckd tank_buf
xdivd  vdd 0 ckd qd qbd tspc_div2
xdiv   vdd 0 ck ck2 ck2b tspc_div2
cw_tp     tp     0 20f
cw_tn     tn     0 20f
cw_ct     ct     0 10f
cw_vctrl  vctrl  0 5f

* amplitude detector inputs, about 10 fF each
xamp_p tp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xamp_n tn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* centre tap into the output path
xtia  vdd 0 ct tia_out tia
xbuf  vdd 0 tia_out ck_out out_buffer
xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

* ------------------------------------------------------------------------------
* vctrl through the loop filter, vvar_high, vvar_low and vmid from the bias cell
* ------------------------------------------------------------------------------

xfilter vctrl 0 loop_filter
xfeed   vctrl vset 0 sky130_fd_pr__res_high_po W=1.41 L=7.7 mult=1 m=1
vset    vset 0 {vctl_dc}
xbias   vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpump   vdd 0 0 vdd 0 vdd vctrl icp vmid 0 0 charge_pump

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

ven  en  0 {vdd}
vgm0 gm0 0 0
vgm1 gm1 0 0
vgm2 gm2 0 0
vgm3 gm3 0 0
vb0  b0  0 {vdd * (band - 2 * floor(band / 2))}
vb1  b1  0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2  b2  0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3  b3  0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4  b4  0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}

* A short pulse between the upper gates starts the tank without moving their
* common mode.
ikick xvar.gn xvar.gp pulse(0 3m 0 100p 100p 300p 1)

.control
set num_threads=1
option interp
let vsup = @vdd[dc]
let code = 0
while code < 16
  alter vgm0 dc = vsup * (code - 2 * floor(code / 2))
  alter vgm1 dc = vsup * (floor(code / 2) - 2 * floor(code / 4))
  alter vgm2 dc = vsup * (floor(code / 4) - 2 * floor(code / 8))
  alter vgm3 dc = vsup * (floor(code / 8) - 2 * floor(code / 16))
  tran 5p 40n
  meas tran t1 when v(tp)=v(tn) rise=1 td=25n
  meas tran t2 when v(tp)=v(tn) rise=17 td=25n
  meas tran tp_max max v(tp) from=t1 to=t2
  meas tran tp_avg avg v(tp) from=t1 to=t2
  meas tran tn_max max v(tn) from=t1 to=t2
  meas tran tn_avg avg v(tn) from=t1 to=t2
  meas tran gate_max max v(xvar.gp) from=t1 to=t2
  meas tran icore avg i(vddc) from=t1 to=t2
  meas tran vctrl_avg avg v(vctrl) from=t1 to=t2
  let f_tank = 16 / (t2 - t1)

  * second harmonic at ct over the 16 whole cycles; interp keeps a 5 ps grid
  let n1 = floor(t1 / 5e-12 + 1)
  let n2 = floor(t2 / 5e-12)
  let x = v(ct)[n1, n2]
  let tt = time[n1, n2]
  let re2 = mean(x * cos(4 * pi * f_tank * tt))
  let im2 = mean(x * sin(4 * pi * f_tank * tt))
  let re1 = mean(x * cos(2 * pi * f_tank * tt))
  let im1 = mean(x * sin(2 * pi * f_tank * tt))
  let a2_mv = 2e3 * sqrt(re2 * re2 + im2 * im2)
  let a1_ct_mv = 2e3 * sqrt(re1 * re1 + im1 * im1)
  let amp = 0.5 * (tp_max - tp_avg + tn_max - tn_avg)
  let p_core_mw = -icore * vsup * 1e3
  let f_ghz = f_tank / 1e9
  echo "gm $&code: f_ghz $&f_ghz amp_v $&amp a2_mv $&a2_mv a1_ct_mv $&a1_ct_mv gate_v $&gate_max p_core_mw $&p_core_mw vctrl $&vctrl_avg"
  destroy all
  setplot const
  let code = code + 1
end
.endc
.end
