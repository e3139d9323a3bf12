* ==============================================================================
* behavioural.spice     Behavioural stand-ins for loop bring-up
* ==============================================================================

* Each stand-in has the ports of the block it replaces. They serve design runs
* of the loop while blocks are swapped for transistors one at a time, and never
* a signed-off figure.

* ------------------------------------------------------------------------------
* Oscillator level
* ------------------------------------------------------------------------------

* Phase is counted in tank cycles on a 1 F integrator. tp and tn leave through
* 100 ohm, about half the tank's parallel resistance.
.subckt vco_model vdd vss vctrl vvar_high vvar_low vmid ibias track en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn
+ ftank0=1.6e9 kvtank=40e6 vlock=0.9 amplitude=0.5 a2=0.03 phase0=0
bphase 0 phase i = {ftank0} + {kvtank}*(v(vctrl)-{vlock})
cphase phase 0 1
.ic v(phase)={phase0}
btp tps vss v = v(vdd,vss)/2 + {amplitude}*sin(2*pi*v(phase))
btn tns vss v = v(vdd,vss)/2 - {amplitude}*sin(2*pi*v(phase))
rtp tps tp 100
rtn tns tn 100
bct cts vss v = v(vdd,vss)/2 + {a2}*cos(4*pi*v(phase))
rct cts ct 50
bck cks vss v = v(vdd,vss)/2*(1 + tanh(4*sin(2*pi*v(phase))))
xckp ckb cks vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xckn ckb cks vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xcp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xcn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends vco_model

* ------------------------------------------------------------------------------
* Divide-by-16
* ------------------------------------------------------------------------------

.subckt divider_model vdd vss ck fb
aadc [ck] [ckd] divider_in
.model divider_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aff1 q1n ckd zero zero q1 q1n toggle
aff2 q2n q1n zero zero q2 q2n toggle
aff3 q3n q2n zero zero q3 q3n toggle
aff4 q4n q3n zero zero q4 q4n toggle
.model toggle d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
azero zero tie_low
.model tie_low d_pulldown
adac [q4] [fbs] divider_out
.model divider_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
xfbp fbb fbs vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xfbn fbb fbs vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xfp2 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xfn2 fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends divider_model

* ------------------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------------------

.subckt pfd_model vdd vss ref fb up upb dn dnb
aadc [ref fb] [refd fbd] pfd_in
.model pfd_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aone one tie_high
.model tie_high d_pullup
azero zero tie_low
.model tie_low d_pulldown
aup one refd zero rst upd upbd flop
adn one fbd zero rst dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
arst [upd dnd] rst reset_and
.model reset_and d_and(rise_delay=100p fall_delay=20p)
adac [upd upbd dnd dnbd] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends pfd_model

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

.subckt charge_pump_model vdd vss up upb dn dnb vctrl icp vmid hold en
+ current=200e-6
* Each source fades within 0.1 V of its rail, as a real pump's would.
gpump vss vctrl cur = {current}*(v(en,vss)/v(vdd,vss))/v(vdd,vss)*
+ (v(up,vss)*tanh(max(v(vdd,vctrl),0)/0.1) - v(dn,vss)*tanh(max(v(vctrl,vss),0)/0.1))
.ends charge_pump_model

* ------------------------------------------------------------------------------
* Bias, amplitude detector and output path
* ------------------------------------------------------------------------------

.subckt bias_model vdd vss en ibias icp vmid vvar_high vvar_low vref
bvmid vmid vss v = 0.85
bvvar_high vvar_high vss v = 1.53
bvvar_low vvar_low vss v = 1.13
bvref vref vss v = v(vdd,vss)/2 + 0.5
ricp icp vss 1meg
ribias ibias vss 1meg
.ends bias_model

.subckt amp_det_model vdd vss tp tn vref clk amp_hi
ramp amp_hi vss 1meg
.ends amp_det_model

.subckt tia_model vdd vss in out
rin in vss 1meg
bout out vss v = v(vdd,vss)/2
.ends tia_model

.subckt out_buffer_model vdd vss in out
bout out vss v = v(in,vss)
.ends out_buffer_model

* ------------------------------------------------------------------------------
* Oscillator and divider fitted at a corner
* ------------------------------------------------------------------------------

* f = f0 + k1 (x - vcg0) + k2 (x - vcg0)^2 at the tank, x being vctrl less the
* mean of the varactor's gates, fitted to transistor runs of the same band at
* the same corner. The varactor cell stays on vctrl with its tank side at the
* tank's common mode, so vctrl carries its load, and the gates follow vctrl and
* vvar through the cell's own network, though not under the tank's swing. The
* divide-by-16 is taken here from the phase, so ck carries the divided clock
* and the divider stand-in only buffers it. Nothing in this pair runs at the
* tank frequency, which keeps the settling run's time steps long.
.subckt vco_fitted vdd vss vctrl vvar_high vvar_low vmid ibias track en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn
+ f0=1.6e9 k1=40e6 k2=0 vcg0=-0.7 phase0=0
bvcg vcg 0 v = v(vctrl) - 0.25*(v(xvar.gp) + v(xvar.gn) + v(xvar.gpl) + v(xvar.gnl)) - {vcg0}
bphase 0 phase i = ({f0} + {k1}*v(vcg) + {k2}*v(vcg)*v(vcg))/16
cphase phase 0 1
.ic v(phase)={phase0}
btank tank vss v = v(vdd,vss)/2
rtp tank tp 10
rtn tank tn 10
rct tank ct 50
* The fit has no term in chf, so its tracking cell stays held and chf at its
* reset; the tracking path is three decades slower than the settling run.
xvar tp tn vctrl vvar_high vvar_low vdd vss chf varactor
xtrk vdd vss ibias vctrl vmid 0 vvar_low chf chf_track
bck cks vss v = v(vdd,vss)/2*(1 + tanh(8*sin(2*pi*v(phase))))
xckp ckb cks vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xckn ckb cks vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xcp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xcn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends vco_fitted

.subckt divider_fitted vdd vss ck fb
xfbp fbb ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xfbn fbb ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xfp2 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xfn2 fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends divider_fitted
