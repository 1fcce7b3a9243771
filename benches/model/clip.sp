model block: closed-loop DC transfer and clip level, clock held
* ============================================================================
* clip.sp   OUTP - OUTN against VREF - VDET, each clock phase held
* ============================================================================

* The channel is the offset deck's, instance for instance, so one seed draws
* the same mismatch in both. A current drawn from VDET moves it as the
* detector does under RF, through the detector's own video resistance.
* The sweep starts with current pushed into VDET, so that the model can read
* each phase from a shifted input, as a larger pair offset would shift it.

.include spice/channel.spice

.param clock=1 idraw=0

vdd    vdd  0    {vdd}
vclk   clk0 0    {vdd*clock}
rclk   clk0 clk  1k
rsrc   rf   0    50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc
idet   xchan.xcore.vdet 0 dc {idraw}

.control
dc idet -150n 2u 5n
let vin = v(xchan.xcore.vref) - v(xchan.xcore.vdet)
let vout = v(xchan.outp) - v(xchan.outn)
wrdata clip_p1.dat vin vout

alterparam clock = 0
reset
dc idet -150n 2u 5n
let vin = v(xchan.xcore.vref) - v(xchan.xcore.vdet)
let vout = v(xchan.outp) - v(xchan.outn)
wrdata clip_p2.dat vin vout
.endc

.end
