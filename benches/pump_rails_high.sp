pump recovery from the high rail
* ==============================================================================
* pump_rails_high.sp    Pump and filter recovering from the high rail
* ==============================================================================

.include benches/drivers.spice

.param side   = 1
.param tfb    = 9.0909n

.include benches/pump_rails.spice

.control
set num_threads=1
option method=trap
save v(vctrl) v(xlf.zero) v(vmid)

* The run stops once C1 is about 0.15 V past vmid (0.85 to 0.86 V at the
* corners), some 50 ns after it crosses, to save the rest of the 3 us.
stop when v(xlf.zero) < 0.7
tran 100p 3u 0 1n
rusage time
meas tran fall_at when v(xlf.zero)=v(vmid) fall=1 > /dev/null
let from_high_ns = fall_at * 1e9
echo "from_high_ns = $&from_high_ns"
.endc

.end
