residual offset of the chopped channel
* ============================================================================
* offset.sp   whole channel, no RF, mean of OUTP - OUTN over whole periods
* ============================================================================

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.include benches/offset_readout.inc

.end
