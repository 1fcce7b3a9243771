* ============================================================================
* rf_transient.inc   VREF - VDET with RF on, less RF off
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
* An including deck may set rf_step, rf_stop and rf_temps in a .control of
* its own ahead of this one. With rf_temps each listed temperature gets its
* own pass and file (detected_T.txt), otherwise one pass at the run's
* temperature writes detected.txt.
if $?rf_step eq 0
  set rf_step = 10p
end
if $?rf_stop eq 0
  set rf_stop = 10u
end
if $?rf_temps
  set rf_over_temp
else
  set rf_temps = ( 0 )
end

* three 0.5 us windows at the end
let t_stop  = $rf_stop
let t_last  = t_stop - 0.5u
let t_prev  = t_stop - 1u
let t_early = t_stop - 1.5u

foreach temp_c $rf_temps
  if $?rf_over_temp
    option temp=$temp_c
    set rf_file = detected_{$temp_c}.txt
    echo "temp_c = $temp_c" > $rf_file
  else
    set rf_file = detected.txt
    echo "# VREF - VDET with RF off and on" > $rf_file
  end

  * RF off: the operating point
  op
  let v_off = v(xcore.vref) - v(xcore.vdet)
  echo "v_off = $&v_off" >> $rf_file

  * RF on: a transient from that point, long for the gate coupling's 4.4 us
  * tail, read in three windows for the rest of that tail
  tran $rf_step $rf_stop 0 $rf_step
  let vd = v(xcore.vref) - v(xcore.vdet)
  meas tran v_early avg vd from=$&t_early to=$&t_prev
  meas tran v_prev  avg vd from=$&t_prev  to=$&t_last
  meas tran v_on    avg vd from=$&t_last  to=$&t_stop
  echo "v_early = $&v_early" >> $rf_file
  echo "v_prev = $&v_prev" >> $rf_file
  echo "v_on = $&v_on" >> $rf_file

  * Each pass drops its plots, so a failed measure cannot print the value of
  * the pass before. The window times were set ahead of every analysis, in
  * the const plot, which destroy all keeps.
  destroy all
end
.endc
