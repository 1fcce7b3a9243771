residual offset with the clock duty at the high end of its tolerance
* ============================================================================
* offset_duty_high.sp   whole channel, no RF, one period of OUTP - OUTN after settling
* ============================================================================

.param duty=50.1
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.include benches/offset_period.inc

.end
