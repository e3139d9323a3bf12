* ==============================================================================
* chf_track.sp          Settled input of the tracking path against chf
* ==============================================================================

* benches/service.py includes this deck after the corner's header and the cells,
* and sets vsup. With track high, chf_track drives chf, which a source holds at
* each level of the list below in turn, while the varactor on chf draws its
* leakage (D3 and M9). The input at which the source carries no current is
* where the tracking loop settles vctrl for that chf. The bias cell gives vmid,
* vvar_low and the 10 uA, and the tank nodes sit at mid-supply.

xbias  vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xvar   vtank vtank vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk   vdd 0 ibias vctrl vmid track vvar_low chf chf_track
vdd    vdd   0 {vsup}
vtank  vtank 0 {vsup / 2}
vtrack track 0 {vsup}
vctrl  vctrl 0 0.85
vchf   chfs  0 0.9
rchf   chfs  chf 1

.csparam vsup = {vsup}

.control
set num_threads=1

* vmid and chf's reset, with track low and the source let go
alter vtrack dc = 0
alter rchf r = 1e12
op
let vm = v(vmid)
let reset = v(chf)
echo levels $&vm $&reset
let low = vm - 0.03
let high = vm + 0.03
set low = $&low
set high = $&high
destroy all
alter vtrack dc = $&vsup
alter rchf r = 1

* Settled input at each chf: the zero of the source current over vctrl within
* 30 mV of vmid, from five points 15 mV apart, between which the OTA is nearly
* straight. A level with no zero there, where chf_track cannot hold vctrl
* near vmid, echoes none.
foreach level 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50 1.55 1.60 1.65
  alter vchf dc = $level
  dc vctrl $low $high 0.015
  let sourced = i(vchf)
  let top = length(sourced) - 1
  let first = sourced[0]
  let last = sourced[top]
  if first * last < 0
    meas dc settled when i(vchf)=0
    echo settled $level $&settled
  else
    echo settled $level none
  end
  destroy all
end
.endc
