model block: residual offset and chopper ripple of one mismatch sample
* ============================================================================
* offset.sp   whole channel, no RF, OUTP - OUTN over 70 us
* ============================================================================

.param duty=50
.include spice/channel.spice
.include benches/clocked_channel.inc

.include benches/offset_readout.inc

.end
