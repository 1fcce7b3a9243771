* ============================================================================
* rf_transient.inc   VREF - VDET with RF on, less RF off, 10 us
* ============================================================================

* The detected voltage is a second-order average that reltol=1e-4 leaves
* step-dependent, so the RF transient tightens the header's tolerances. The
* large trtol holds the step at its maximum, because at these tolerances the
* truncation check picks about 4 ps for a 0.3% change at three times the CPU.
* The including deck or the run sets prf_dbm.
.options reltol=1e-6 vntol=1e-10 trtol=1000

* open-circuit amplitude for the available power
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

vrf    src  0    dc 0 sin(0 {vpk} 2.4g)
rsrc   src  rf   50

.save v(xcore.vref) v(xcore.vdet)

.control
* RF off: the operating point
op
let v_off = v(xcore.vref) - v(xcore.vdet)
echo "v_off = $&v_off" > detected.txt

* RF on: a transient from that point, long for the gate coupling's 4.4 us
* tail, read in three windows for the rest of that tail
tran 10p 10u 0 10p
let vd = v(xcore.vref) - v(xcore.vdet)
meas tran v_early avg vd from=8.5u to=9u
meas tran v_prev  avg vd from=9u   to=9.5u
meas tran v_on    avg vd from=9.5u to=10u
echo "v_early = $&v_early" >> detected.txt
echo "v_prev = $&v_prev" >> detected.txt
echo "v_on = $&v_on" >> detected.txt
.endc
