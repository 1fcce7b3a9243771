residual offset with the clock duty at the low end of its tolerance
* ============================================================================
* offset_duty_low.sp   whole channel, no RF, one period of OUTP - OUTN after settling
* ============================================================================

.param duty=49.9
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.include benches/offset_period.inc

.end
