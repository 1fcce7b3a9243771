input-referred noise of the unchopped amplifier
* ============================================================================
* noise.sp   amplifier noise at 50 kHz, choppers held, beside a known resistor
* ============================================================================

.include spice/bias.spice
.include spice/nonoverlap.spice
.include spice/chopper_tg.spice
.include spice/pairs.spice
.include spice/chopper_fold.spice
.include spice/fdda.spice
.include spice/divider.spice
.include spice/video_filter.spice
.include spice/trim_dac.spice

* The direct solver must stay SPARSE, because KLU reads .noise wrong.
.options sparse

* supply, bias, clock held in the straight phase
vdd    vdd  0    {vdd}
xbias  vbn  vbp  vcm  vgb  vsh  vdd 0 bias
vclk   clk0 0    {vdd}
rclk   clk0 clk  1k
xclk   clk  p1   p1b  p2   p2b vdd 0 nonoverlap

* zero-impedance differential input
vsp    vref 0    dc 0 ac 0.5
vsn    vdet 0    dc 0 ac -0.5

* amplifier, closed loop, driving the video filter
xchin  vref vdet gsp  gsn  p1 p1b p2 p2b vdd 0 chopper_tg
xchfb  fbp  fbn  gfp  gfn  p1 p1b p2 p2b vdd 0 chopper_tg
xpairs gsp  gsn  gfp  gfn  tails tailf da db vdd pairs
xfold  da   db   sa   sb   p1 p2 0 chopper_fold
xamp   tails tailf da db sa sb cm outp outn p1b p2b vbp vcm vbnc gna gnb vdd 0 fdda
xdiv   outp outn fbp  fbn  cm 0 divider
xvf    outp outn vop  von  0 video_filter

* trim at code zero
xtrim  vbnc gna gnb 0 0 0 0 0 0 0 0 0 vbp vdd 0 trim_dac

* known resistor, one divider unit, alone on its own node
iref   0    rref dc 0 ac 1
xrref  rref 0    0 sky130_fd_pr__res_high_po w=1.41 l=10

.control
ac lin 1 50k 50k
let gain = mag(v(outp)-v(outn))
let rref_ohm = mag(v(rref))

* amplifier
noise v(outp,outn) vsp lin 1 50k 50k
let noise_nv_rthz = 1e9*onoise_spectrum/ac1.gain
print noise_nv_rthz

* the known resistor must give its 4 k T R density
noise v(rref) iref lin 1 50k 50k
let rref_nv_rthz = 1e9*onoise_spectrum
let rref_4ktr_nv_rthz = 1e9*sqrt(4*1.380649e-23*($temp+273.15)*ac1.rref_ohm)
let rref_ratio = rref_nv_rthz/rref_4ktr_nv_rthz
print rref_nv_rthz rref_4ktr_nv_rthz
if abs(rref_ratio - 1) > 0.02
  echo "noise solver check failed: known resistor gives $&rref_ratio of 4kTR"
  quit 1
end
.endc

.end
