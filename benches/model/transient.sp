model block: detected voltage of the extracted core under RF, clock held
* ============================================================================
* transient.sp   VREF - VDET with RF on, less RF off, 10 us
* ============================================================================

.include benches/core_fixture.inc

* Tolerances and step of the sensitivity bench, whose halving check they
* passed. The large trtol holds the step at its maximum. The model bench or
* the run sets prf_dbm.
.options reltol=1e-6 vntol=1e-10 trtol=1000

.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

vrf    src  0    dc 0 sin(0 {vpk} 2.4g)
rsrc   src  rf   50

.save v(xcore.vref) v(xcore.vdet)

.control
op
let v_off = v(xcore.vref) - v(xcore.vdet)
echo "v_off = $&v_off" > transient.txt

tran 10p 10u 0 10p
let vd = v(xcore.vref) - v(xcore.vdet)
meas tran v_early avg vd from=8.5u to=9u
meas tran v_prev  avg vd from=9u   to=9.5u
meas tran v_on    avg vd from=9.5u to=10u
echo "v_early = $&v_early" >> transient.txt
echo "v_prev = $&v_prev" >> transient.txt
echo "v_on = $&v_on" >> transient.txt
.endc

.end
