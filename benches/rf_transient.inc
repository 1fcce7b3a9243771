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
.param f_rf=2.4g
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.csparam rf_frequency={f_rf}
.csparam rf_amplitude={vpk}

vrf    src  0    dc 0 sin(0 {vpk} {f_rf})
rsrc   src  rf   50

.save v(xcore.vref) v(xcore.vdet)

.control
* An including deck may set rf_step, rf_stop, rf_temps and rf_prewarp in a
* .control of its own ahead of this one. With rf_temps each listed
* temperature gets its own pass and file (detected_T.txt), otherwise one
* pass at the run's temperature writes detected.txt.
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
let t_stop = $rf_stop
let window = 0.5u

* At a fixed step h the trapezoidal rule treats a source at f as one at
* tan(pi f h) / (pi h), 0.76 % high at 20 ps, which reads the detected
* voltage 1.2 % low. With rf_prewarp the source runs at atan(pi f h) / (pi h)
* instead, so the network sees 2.4 GHz. The windows then hold whole cycles
* of the source, because part of a cycle of the video node's RF ripple moves
* a window mean by some 20 nV, which the tail estimate magnifies a hundredfold.
if $?rf_prewarp
  let step_s  = $rf_step
  let f_drive = atan(pi*rf_frequency*step_s)/(pi*step_s)
  alter @vrf[sin] = [ 0 $&rf_amplitude $&f_drive ]
  let window  = floor(0.5u*f_drive + 0.5)/f_drive
  let t_stop  = floor(t_stop*f_drive - 0.5)/f_drive
end
let t_last  = t_stop - window
let t_prev  = t_stop - 2*window
let t_early = t_stop - 3*window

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
