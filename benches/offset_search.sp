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

.save v(xchan.outp) v(xchan.outn) v(vop) v(von) v(xchan.xcore.vdet) v(xchan.xcore.vref)

* Test currents for the detector's source resistance. A current source adds
* nothing to the matrix, so at zero the untrimmed window is unchanged.
.param itest_det=0 itest_ref=0
itdet  0 xchan.xcore.vdet dc {itest_det}
itref  0 xchan.xcore.vref dc {itest_ref}

.control
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata offset.dat vout

* held phase at code zero, before any reset
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "first $&vout" > weights.txt

* One bit at a time, both signs, then code zero again, whose output shows
* whether a reset drew new mismatch.
foreach code 1 2 4 8 16 32 64 128 -1 -2 -4 -8 -16 -32 -64 -128 0
  alterparam trim_code = $code
  reset
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "$code $&vout" >> weights.txt
end

* source resistance of each detector node, held phase, code zero
let vd = v(xchan.xcore.vdet)
let vr = v(xchan.xcore.vref)
echo "zero $&vd $&vr" > source.txt
alterparam itest_det = 1n
reset
op
let vd = v(xchan.xcore.vdet)
echo "vdet $&vd" >> source.txt
alterparam itest_det = 0
alterparam itest_ref = 1n
reset
op
let vr = v(xchan.xcore.vref)
echo "vref $&vr" >> source.txt
.endc

.end
