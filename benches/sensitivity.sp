detector sensitivity at 2.4 GHz and -40 dBm
* ============================================================================
* sensitivity.sp   VREF - VDET with RF on, less RF off, clock held
* ============================================================================

.include benches/core_cells.inc
.include benches/core_fixture.inc

* The detected voltage is a second-order average that reltol=1e-4 leaves
* step-dependent, so this deck tightens the header's tolerances. The large
* trtol holds the step at its maximum, because at these tolerances the
* truncation check picks about 4 ps for a 0.3% change at three times the CPU.
.options reltol=1e-6 vntol=1e-10 trtol=1000

* open-circuit amplitude for the available power
.param prf_dbm=-40
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

* ----------------------------------------------------------------------------
* RF source
* ----------------------------------------------------------------------------
vrf    src  0    dc 0 sin(0 {vpk} 2.4g)
rsrc   src  rf   50

.save v(xcore.vref) v(xcore.vdet)

.control
* RF off: the operating point
op
let v_off = v(xcore.vref) - v(xcore.vdet)
set v_off_text = "$&v_off"

* RF on: a transient from that point, long for the gate coupling's 4.4 us tail
tran 10p 10u 0 10p
rusage trantime
let vd = v(xcore.vref) - v(xcore.vdet)
meas tran v_early avg vd from=8.5u to=9u
meas tran v_prev  avg vd from=9u   to=9.5u
meas tran v_on    avg vd from=9.5u to=10u

* unsettled share, the rest of a geometric tail through the last three windows
let ratio = (v_on - v_prev)/(v_prev - v_early)
let rest = (v_on - v_prev)*ratio/(1 - ratio)
let unsettled_pct = 100*rest/(v_on - $v_off_text)
echo "sensitivity_unsettled_pct = $&unsettled_pct"

echo "v_on = $&v_on" > detected.txt
echo "v_off = $v_off_text" >> detected.txt
.endc

.end
