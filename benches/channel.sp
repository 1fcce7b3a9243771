whole channel responsivity at 5 us, 2.4 GHz and -30 dBm, chopper running
* ============================================================================
* channel.sp   OUTP - OUTN at 5 us, RF on less RF off, chopper edge
* ============================================================================

.include benches/channel_cells.inc

* At reltol=1e-4 halving the step moves the detected voltage by 1.5%, so this
* deck tightens the header's tolerances. The large trtol holds the step at its
* maximum, which the truncation check would otherwise cut to about 4 ps.
.options reltol=1e-6 vntol=1e-10 trtol=1000

.param prf_dbm=-30
.param f_rf=2.4g
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param rfon=0

* The run selects the long form, 10 ps at 2.4 GHz, with --at rf_long=1.
.param rf_long=0
.csparam long_form={rf_long}
.csparam rf_frequency={f_rf}
.csparam rf_amplitude={vpk}

* The clock starts in the straight phase and falls at 4 us, so the 3 to 5 us
* window spans one chopper transition.
vdd    vdd  0    {vdd}
vclk   clk0 0    pulse({vdd} 0 4u 2n 2n {10u-2n} 20u)
rclk   clk0 clk  1k
vrf    src  0    dc 0 sin(0 {rfon*vpk} {f_rf})
rsrc   src  rf   50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc

.save v(xchan.outp) v(xchan.outn)

.control
* The short form takes 20 ps with the source prewarped as in
* rf_transient.inc, which reads 0.34 % over the long form at tt in half its
* CPU (front-end notes, section 4.12).
set rf_step = 10p
if long_form = 0
  set rf_step = 20p
  let step_s = 20p
  let f_drive = atan(pi*rf_frequency*step_s)/(pi*step_s)
  set rf_sine = "0 $&rf_amplitude $&f_drive"
end

* RF off, then RF on, both from the RF-off operating point. The 3 to 5 us
* window holds about 87% of the settled output, because the closed loop
* (1.1 to 1.8 us) follows the detector (0.7 us) and its slow 4.4 us tail.
tran 1n 5u 0 1n
let vout = v(xchan.outp) - v(xchan.outn)
meas tran v_off avg vout from=3u to=5u
set v_off_text = "$&v_off"

alterparam rfon=1
reset
if $?rf_sine
  alter @vrf[sin] = [ $rf_sine ]
end
tran $rf_step 5u 0 $rf_step
rusage trantime
let vout = v(xchan.outp) - v(xchan.outn)
meas tran v_on avg vout from=3u to=5u
echo "v_on = $&v_on" > detected.txt
echo "v_off = $v_off_text" >> detected.txt
.endc

.end
