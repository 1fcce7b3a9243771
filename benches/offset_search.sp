residual offset of the chopped channel, then its trim weights and noise
* ============================================================================
* offset_search.sp   untrimmed window, held-phase trim weights, noise
* ============================================================================

* The untrimmed window is the offset bench's, instance for instance, so the
* locked offset rows read the same run. The operating points hold the clock
* at its start value, one chopper phase, where the trim shows as a plain DC
* step because it acts after the demodulating chopper.

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.save v(xchan.outp) v(xchan.outn) v(vop) v(von) v(xchan.xcore.vdet) v(xchan.xcore.vref) v(vdd)

* Test currents for the detector's source resistance. A current source adds
* nothing to the matrix, so at zero the untrimmed window is unchanged.
.param itest_det=0 itest_ref=0
itdet  0 xchan.xcore.vdet dc {itest_det}
itref  0 xchan.xcore.vref dc {itest_ref}

.control
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout
let vfilt = v(vop) - v(von)
wrdata filtered.dat vfilt

* held phase at code zero
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "first $&vout" > weights.txt
let supply = v(vdd)
set high = "$&supply"

* One bit at a time, each sign, with the code sources altered in place, then
* code zero again, which must read as the first.
foreach bit 0 1 2 3 4 5 6 7
  alter vtm$bit dc = $high
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "+$bit $&vout" >> weights.txt
  alter vtm$bit dc = 0
end
alter vtsign dc = $high
foreach bit 0 1 2 3 4 5 6 7
  alter vtm$bit dc = $high
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "-$bit $&vout" >> weights.txt
  alter vtm$bit dc = 0
end
alter vtsign dc = 0
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "zero $&vout" >> weights.txt

* source resistance of each detector node, held phase, code zero
let vd = v(xchan.xcore.vdet)
let vr = v(xchan.xcore.vref)
echo "zero $&vd $&vr" > source.txt
alter itdet dc = 1n
op
let vd = v(xchan.xcore.vdet)
echo "vdet $&vd" >> source.txt
alter itdet dc = 0
alter itref dc = 1n
op
let vr = v(xchan.xcore.vref)
echo "vref $&vr" >> source.txt
.endc

.end
