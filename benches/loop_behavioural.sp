* ==============================================================================
* loop_behavioural.sp   Loop closed on behavioural VCO, divider, PFD, pump
* ==============================================================================

.include benches/drivers.spice

.param fref     = 100e6
.param ntank    = 16
.param ftank0   = 1.6e9
.param kvtank   = 40e6
.param vlock    = 0.9
.param icp      = 200e-6
.param tdelay   = 1n
.param tfirst   = 2.5n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, started late
* ------------------------------------------------------------------------------

vref refsrc 0 pulse(0 {vdd} {tfirst+tdelay} 50p 50p {0.5/fref-50p} {1/fref})
xrefdrv refsrc ref vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Behavioural oscillator and divide-by-16
* ------------------------------------------------------------------------------

* Phase in divided cycles, so fb is sin() of it and the node stays small. It
* starts a quarter cycle back, so the first fb edge comes at tfirst.
bphase 0 phase i = {ftank0/ntank} + {kvtank/ntank}*(v(vctrl)-{vlock})
cphase phase 0 1
.ic v(phase)={-tfirst*fref}
bfb fbsrc 0 v = {vdd}/2*(1 + tanh(8*sin(2*pi*v(phase))))
xfbdrv fbsrc fb vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Behavioural PFD and pump
* ------------------------------------------------------------------------------

aadc [ref fb] [refd fbd] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aone one tie1
.model tie1 d_pullup
azero zero tie0
.model tie0 d_pulldown
aup one refd zero rst up upn flop
adn one fbd zero rst dn dnn flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
arst [up dn] rst reset_and
.model reset_and d_and(rise_delay=100p fall_delay=20p)
adac [up dn] [upa dna] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
gpump 0 vctrl cur = {icp}*(v(upa)-v(dna))/{vdd}

* ------------------------------------------------------------------------------
* Loop filter of kit devices
* ------------------------------------------------------------------------------

* 19.5 kohm: one head of 221 ohm plus 60 squares of 325 ohm at w = 1.41
xr1 vctrl rc1 0 sky130_fd_pr__res_high_po w=1.41 l=83.4
* 32 pF as eighteen 30 x 29.6 um plates
xc1 rc1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6 mult=18 m=18
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
.ic v(vctrl)={vlock} v(rc1)={vlock}

.tran 5p 1.6u 0 10p
.options method=trap

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
