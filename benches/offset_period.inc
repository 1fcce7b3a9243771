* ============================================================================
* offset_period.inc   OUTP - OUTN to 50 us, one period after settling
* ============================================================================

* The mean is read over the one period from 30 us, as the model's offset
* deck reads it. Against the mean over 30 to 70 us no seed's mean moved
* by more than 0.004 uV at the input (model notes, section 2.9).
.save v(xchan.outp) v(xchan.outn)

.control
tran 20n 50u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
.endc
