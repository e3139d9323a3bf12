pump static phase error, pump current and mismatch
* ==============================================================================
* pump.sp               PFD, pump and filter: static phase error
* ==============================================================================

* Each run holds vctrl at one level through the filter's own capacitors, feeds
* ref and fb at a fixed offset, and writes the measurement window for
* python/aldra/pump.py, which prints the figures.

.include benches/drivers.spice

.param vc     = 0.9
.param skew   = 0
.param tref   = 10n
.param tdiv   = 160p

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference through a driver
* ------------------------------------------------------------------------------

vrefclk refclk 0 pulse(0 {vdd} {tref} 50p 50p 4.95n 10n)
xrefdrv refclk ref vdd 0 clock_drive

* ------------------------------------------------------------------------------
* Feedback from the last divider stage, clocked at 200 MHz
* ------------------------------------------------------------------------------

* fb starts high, so its first rising edge follows the second clock edge. The
* clock leads ref by the stage's clock-to-output delay less that of the ref
* driver (tdiv, at tt), so skew = 0 puts the two edges together at the PFD.
vdivclk divclk 0 pulse(0 {vdd} {tref-5n-tdiv+skew} 50p 50p 2.45n 5n)
xdivdrv divclk ck8 vdd 0 clock_drive
xdiv vdd 0 ck8 fb fbb tspc_div2

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------

xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb vout icp vmid 0 vdd charge_pump
vam   vout vctrl 0
xlf   vctrl 0 loop_filter

* The varactor is the other load on vctrl. Its tank nodes sit at vmid, since
* only their DC level matters here.
xvar  vmid vmid vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk  vdd 0 ibias vctrl vmid 0 vvar_low chf chf_track

* ------------------------------------------------------------------------------
* Wire loads, as at the top level
* ------------------------------------------------------------------------------

cwref   ref   0 20f
cwfb    fb    0 15f
cwup    up    0 5f
cwupb   upb   0 5f
cwdn    dn    0 5f
cwdnb   dnb   0 5f
cwvctrl vctrl 0 20f
cwicp   icp   0 10f
cwvmid  vmid  0 10f
cwvvar_high vvar_high 0 10f
cwvvar_low vvar_low 0 10f
cwvref  vref  0 10f

* The PFD's dynamic nodes ad and xu are set so that it starts reset. Left to
* the operating point, DN comes up asserted until the first ref edge, and that
* pulse pulls vctrl down by some 0.4 V, which R1 and C1 have not restored
* when the measurement starts.
.ic v(vctrl)={vc} v(vout)={vc} v(xlf.zero)={vc} v(fb)={vdd} v(xpfd.ad)=0 v(xpfd.xu)={vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu

* A cycle and a half settles the pump's inner nodes from their initial
* conditions, and one cycle is measured. Three measured cycles at tt and in
* the mismatch samples gave charges within 0.03 fC of each other, under
* 0.1 ps of offset. The three offsets span the spread of the divider's delay
* over the corners.
save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
foreach level 0.4 0.9 1.4
  alterparam vc = $level
  alterparam skew = -60p
  reset
  tran 2p 36n 15n 10p
  rusage time
  wrdata pump-{$level}-early.dat v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
  alterparam skew = -10p
  reset
  tran 2p 36n 15n 10p
  rusage time
  wrdata pump-{$level}-centre.dat v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
  alterparam skew = 40p
  reset
  tran 2p 36n 15n 10p
  rusage time
  wrdata pump-{$level}-late.dat v(ref) v(fb) v(up) v(dn) v(vctrl) i(vam)
end
.endc

.end
