supply power of the whole channel
* ============================================================================
* power.sp   whole channel, chopper running, no RF, five periods
* ============================================================================

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.save i(vdd) v(vdd)

.control
tran 20n 120u 0 50n
let p = -v(vdd)*i(vdd)
meas tran p_avg avg p from=20u to=120u
let power_uw = 1e6*p_avg
print power_uw
.endc

.end
