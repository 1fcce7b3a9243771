residual offset with the clock duty at the high end of its tolerance
* ============================================================================
* offset_duty_high.sp   whole channel, no RF, mean of OUTP - OUTN over whole periods
* ============================================================================

.param duty=50.1
.include benches/clocked_channel.inc

.save v(xchan.outp) v(xchan.outn)

.control
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
.endc

.end
