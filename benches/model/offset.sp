model block: residual offset and chopper ripple of one mismatch sample
* ============================================================================
* offset.sp   whole channel, no RF, OUTP - OUTN over 60 us
* ============================================================================

.param duty=50
.include spice/channel.spice
.include benches/clocked_channel.inc

* The model takes the mean over the period from 30 us and the ripple over
* the period from 40 us, so the run stops at 60 us and keeps OUTP and OUTN
* alone. Against the offset bench's 70 us no seed's mean moved by more than
* 0.004 uV (model notes, section 2.9).
.save v(xchan.outp) v(xchan.outn)

.control
tran 20n 60u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
.endc

.end
