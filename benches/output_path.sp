ALDRA output path: centre tap to ck_out
* ==============================================================================
* output_path.sp        Centre tap through TIA and buffer to ck_out
* ==============================================================================

.param a2   = 15m
.param a1   = {a2*10**(-30/20)}
.param a4   = {0.35*a2}
.param vcm  = 0.9

* ------------------------------------------------------------------------------
* Centre-tap stand-in
* ------------------------------------------------------------------------------

* The fundamental sits 30 dB under a2, as the output bench finds at tt and
* ss_hot. The fourth harmonic, 35 % of a2 at 207 degrees, is the centre tap's
* shape at tt, which sliced at its mean gives 60 % duty.
vdd      vdd   0     {vdd}
vharm    tap3  0     dc {vcm} ac 1 sin({vcm} {a2} 3.2g 0 0 90)
vfourth  tap2  tap3  sin(0 {a4} 6.4g 0 0 297)
vfund    tap1  tap2  sin(0 {a1} 1.6g 0 0 150)
rsource  tap1  ct    50

* ------------------------------------------------------------------------------
* Output path and its load
* ------------------------------------------------------------------------------

xtia     vdd  0  ct       tia_out  tia
xbuf     vdd  0  tia_out  ck_out   out_buffer
xload    ck_out  0  sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 mf=1 m=1

* coil capacitance at the centre tap and estimated wire loads
cw_ct    ct       0  90f
cw_tia   tia_out  0  3f
cw_out   ck_out   0  5f

.options method=trap

.control
set num_threads=1

* Small-signal gain at 3.2 GHz
op
ac lin 1 3.2g 3.2g
let gain_db = db(v(ck_out)/v(ct))
echo "gain_db = $&gain_db"

* Output after the duty loop has settled, 16 cycles of 1.6 GHz at 200 steps
* a cycle of 3.2 GHz
tran 1.5625p 90n 80n 1.5625p
rusage time
linearize
let npts  = length(time)
let vhalf = v(vdd)[0]/2
let tgrid = time[0,npts-2]
let wave  = v(ck_out)[0,npts-2] - vhalf
let after = v(ck_out)[1,npts-1] - vhalf

* Duty from the share of each step above mid-supply, edges interpolated
let high = ((wave + abs(wave)) + (after + abs(after)))/(2*(abs(wave) + abs(after)) + 1e-12)
let duty_pct = 100*mean(high)
echo "duty_pct = $&duty_pct"

* Fundamental against the second harmonic, over whole cycles
let w1 = 2*pi*1.6e9
let c1 = mean(wave*cos(w1*tgrid))
let s1 = mean(wave*sin(w1*tgrid))
let c2 = mean(wave*cos(2*w1*tgrid))
let s2 = mean(wave*sin(2*w1*tgrid))
let fundamental_dbc = 10*log10((c1^2 + s1^2)/(c2^2 + s2^2))
echo "fundamental_dbc = $&fundamental_dbc"

* Supply power of tia and out_buffer
let supply   = vdd#branch[0,npts-2]
let power_mw = -1000*v(vdd)[0]*mean(supply)
echo "power_mw = $&power_mw"
.endc

.end
