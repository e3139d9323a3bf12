pump recovery from the low rail
* ==============================================================================
* pump_rails_low.sp     Pump and filter recovering from the low rail
* ==============================================================================

.include benches/drivers.spice

.param side   = 0
.param tfb    = 11.1111n

.include benches/pump_rails.spice

.control
set num_threads=1
option method=trap
save v(vctrl) v(xlf.zero) v(vmid)

* The run stops once C1 is about 0.15 V past vmid (0.85 to 0.86 V at the
* corners), some 50 ns after it crosses, to save the rest of the 3 us.
stop when v(xlf.zero) > 1.0
tran 100p 3u 0 1n
rusage time
meas tran rise_at when v(xlf.zero)=v(vmid) rise=1 > /dev/null
let from_low_ns = rise_at * 1e9
echo "from_low_ns = $&from_low_ns"
.endc

.end
