model block: amplifier noise, the video filter's response and source resistance
* ============================================================================
* noise.sp   unchopped amplifier from the detector nodes, clock held
* ============================================================================

* Sources on the detector's outputs give the amplifier a zero-impedance
* input, so its noise is read without the detector's.

.include spice/channel.spice

* The direct solver must stay SPARSE, because KLU reads .noise wrong.
.options sparse

vdd    vdd  0    {vdd}
vclk   clk0 0    {vdd}
rclk   clk0 clk  1k
rsrc   rf   0    50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc
vsp    xchan.xcore.vref 0 dc 0 ac {0.5*ain}
vsn    xchan.xcore.vdet 0 dc 0 ac {-0.5*ain}

* test current into VOP for its source resistance
.param ain=1 aout=0
iout   0    vop  dc 0 ac {aout}

* known resistor, one divider unit, alone on its own node
iref   0    rref dc 0 ac 1
xrref  rref 0    0 sky130_fd_pr__res_high_po w=1.41 l=10

.control
ac dec 20 1 1meg
let h_out = mag(v(xchan.outp) - v(xchan.outn))
let h_video = mag(v(vop) - v(von))
wrdata transfer.dat h_out h_video

ac lin 1 50k 50k
let gain = mag(v(xchan.outp) - v(xchan.outn))
let rref_ohm = mag(v(rref))

noise v(xchan.outp, xchan.outn) vsp lin 1 50k 50k
let density = onoise_spectrum/ac2.gain
echo "amplifier_v_rthz = $&density" > noise.txt

* the known resistor must give its 4 k T R density
noise v(rref) iref lin 1 50k 50k
let rref_density = onoise_spectrum
let rref_4ktr = sqrt(4*1.380649e-23*($temp + 273.15)*ac2.rref_ohm)
echo "resistor_v_rthz = $&rref_density" >> noise.txt
echo "resistor_4ktr_v_rthz = $&rref_4ktr" >> noise.txt

* source resistance of VOP at 1 Hz
alterparam ain = 0
alterparam aout = 1
reset
ac lin 1 1 1
let r_vop = real(v(vop))
echo "vop_source_ohm = $&r_vop" >> noise.txt
.endc

.end
