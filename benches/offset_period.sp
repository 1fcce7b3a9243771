residual offset of the chopped channel at the run's trim code
* ============================================================================
* offset_period.sp   whole channel, no RF, one period from 30 us
* ============================================================================

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.include benches/offset_period.inc

.end
