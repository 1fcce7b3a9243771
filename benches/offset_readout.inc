* ============================================================================
* offset_readout.inc   OUTP - OUTN over 70 us, written for the period mean
* ============================================================================

.save v(xchan.outp) v(xchan.outn) v(vop) v(von)

.control
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
let vfilt = v(vop) - v(von)
wrdata filtered.dat vfilt
.endc
