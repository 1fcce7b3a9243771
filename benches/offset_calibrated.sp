residual offset of the chopped channel at a trim code
* ============================================================================
* offset_calibrated.sp   channel at the run's code, one period from 30 us
* ============================================================================

* One period after the settling time, as the model's offset deck reads it.
* Against the two periods of the offset bench no seed's mean moved by more
* than 0.004 uV at the input (model notes, section 2.9).

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.save v(xchan.outp) v(xchan.outn)

.control
tran 20n 50u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
.endc

.end
