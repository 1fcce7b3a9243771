noise of one sensor decision: amplifier noise at the chopper frequency
* ============================================================================
* decision_noise.sp   unchopped amplifier from the detector nodes, clock held
* ============================================================================

* As the model's noise block, sources on the detector's outputs give the
* amplifier a zero-impedance input. The detector's own thermal noise is
* added from its source resistance, read in the offset search run.

.include benches/channel_cells.inc

* The direct solver must stay SPARSE, because KLU reads .noise wrong.
.options sparse

vdd    vdd  0    {vdd}
vclk   clk0 0    {vdd}
rclk   clk0 clk  1k
rsrc   rf   0    50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc
vsp    xchan.xcore.vref 0 dc 0 ac 0.5
vsn    xchan.xcore.vdet 0 dc 0 ac -0.5

.control
ac lin 1 50k 50k
let gain = mag(v(xchan.outp) - v(xchan.outn))

noise v(xchan.outp, xchan.outn) vsp lin 1 50k 50k
let density = onoise_spectrum/ac1.gain
echo "amplifier_v_rthz = $&density" > noise.txt
.endc

.end
