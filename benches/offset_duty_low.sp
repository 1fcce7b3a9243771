residual offset with the clock duty at the low end of its tolerance
* ============================================================================
* offset_duty_low.sp   whole channel, no RF, mean of OUTP - OUTN over whole periods
* ============================================================================

.param duty=49.9
.include benches/clocked_channel.inc

.save v(xchan.outp) v(xchan.outn)

.control
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
.endc

.end
