sensor decision at a DC input behind the video filter
* ============================================================================
* sensor_decision.sp   one latched walk decision of the calibration sensor
* ============================================================================

.include spice/bias.spice
.include spice/video_filter.spice
.include spice/cal_sensor.spice

.param period = 20u
.param start  = 5u
.param lag    = 3n
.param amp    = 0.1
.param dc     = 0

* channel output common mode at slow, typical and fast
.param cm = {vdd < 1.7 ? 0.342 : (vdd > 1.9 ? 0.472 : 0.432)}

* supplies
vsup  vdd    0  {vdd}
vbias vddb   0  {vdd}

xbias vbn vbp vcm vgb vsh vddb 0 bias

* ----------------------------------------------------------------------------
* channel outputs and video filter
* ----------------------------------------------------------------------------

* The DC difference is there from the start, so the filter holds it in its
* operating point. The wave starts half a half-period before its first edge,
* with the filter's capacitor at the DC alone, where the periodic steady
* state crosses its mean whatever the filter's time constant, so the window
* sees no start transient.
vcmp  cmp    0    {cm + dc/2}
vcmn  cmn    0    {cm - dc/2}
vinp  inp    cmp  pwl(0 {amp/2} 1n 0)
vinn  inn    cmn  pwl(0 {-amp/2} 1n 0)
vsqp  sqp    inp  pulse({-amp/2} {amp/2} {start+20n} 100n 100n {period/2-100n} {period})
vsqn  sqn    inn  pulse({amp/2} {-amp/2} {start+20n} 100n 100n {period/2-100n} {period})

* follower source resistance, 7.5 kOhm
xrop  sqp    outp  0 sky130_fd_pr__res_high_po w=1 l=23
xron  sqn    outn  0 sky130_fd_pr__res_high_po w=1 l=23
xvf   outp   outn  vop  von  0  video_filter

* unloaded copy, whose window mean is the input the decision is judged on
xrrp  sqp    outpr 0 sky130_fd_pr__res_high_po w=1 l=23
xrrn  sqn    outnr 0 sky130_fd_pr__res_high_po w=1 l=23
xvfr  outpr  outnr vopr vonr 0  video_filter

* ----------------------------------------------------------------------------
* clock and controls, as cal_logic drives one walk decision
* ----------------------------------------------------------------------------

vclk  clkin  0  pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
xrclk clkin  clk   sky130_fd_pr__res_generic_po w=1 l=20

* RST in periods 0 and 7, INTEG in 1 to 6 with SWAP 0 1 1 0 0 1. DEC is
* sampled at the rising edge that ends period 7.
vrst  rstin  0  pwl(0 {vdd} {start+period+lag} {vdd} {start+period+lag+1n} 0
+ {start+7*period+lag} 0 {start+7*period+lag+1n} {vdd})
vint  intin  0  pwl(0 0 {start+period+lag} 0 {start+period+lag+1n} {vdd}
+ {start+7*period+lag} {vdd} {start+7*period+lag+1n} 0)
vswp  swpin  0  pwl(0 0
+ {start+2*period+lag} 0 {start+2*period+lag+1n} {vdd} {start+4*period+lag} {vdd} {start+4*period+lag+1n} 0
+ {start+6*period+lag} 0 {start+6*period+lag+1n} {vdd} {start+7*period+lag} {vdd} {start+7*period+lag+1n} 0)
ven   enin   0  {vdd}

xrrst rstin  rst     sky130_fd_pr__res_generic_po w=1 l=20
xrint intin  integ   sky130_fd_pr__res_generic_po w=1 l=20
xrswp swpin  swap    sky130_fd_pr__res_generic_po w=1 l=20
xren  enin   en      sky130_fd_pr__res_generic_po w=1 l=20

xdut  vop von clk en rst integ swap dec vbp vdd 0 cal_sensor

* cal_logic's input, one flip-flop's D pin and its wire
cdec  dec    0    5f

.tran 2n {start+8*period+50n} 0 200n
.save v(vdd) v(vopr) v(vonr) v(dec) v(xdut.ca) v(xdut.cb) v(xdut.p1) v(xdut.n1) v(xdut.o1) v(xdut.q) v(xdut.qb)

.control
run

* deck parameters again, the control language cannot see them
let period = 20u
let start  = 5u
let lag    = 3n
let vsupply = v(vdd)[0]

let tw1 = start + period + lag
let tc1 = start + 7*period + lag

let vr = v(vopr) - v(vonr)
meas tran wmean avg vr from=$&tw1 to=$&tc1

* DEC just before the sampling edge, and Q through the reset half period
let ts  = start + 8*period - 5n
let tq1 = start + 7.5*period + 100n
meas tran vdec find v(dec) at=$&ts
meas tran qmin min v(xdut.q) from=$&tq1 to=$&ts
meas tran qmax max v(xdut.q) from=$&tq1 to=$&ts

* stored offset against the integrator, end of auto-zero and compare
let y = v(xdut.ca) - v(xdut.cb)
let d = v(xdut.p1) - v(xdut.n1)
let ta = tw1 - 50n
let tc = tc1 + 0.5*period - 50n
meas tran y_az find y at=$&ta
meas tran d_az find d at=$&ta
meas tran y_c  find y at=$&tc
meas tran d_c  find d at=$&tc
meas tran ymax max y from=$&tw1 to=$&tc1
meas tran ymin min y from=$&tw1 to=$&tc1
meas tran o1max max v(xdut.o1) from=$&tw1 to=$&tc1
meas tran o1min min v(xdut.o1) from=$&tw1 to=$&tc1

let dec = vdec/vsupply
let q_span = (qmax - qmin)/vsupply
let storage_drift = (d_c - d_az) - (y_c - y_az)
let held = y_c - y_az
let swing = max(abs(ymax), abs(ymin))
let o1_span = o1max - o1min

echo "mean_v $&wmean" > decision.txt
echo "dec $&dec" >> decision.txt
echo "held_v $&held" >> decision.txt
echo "storage_drift_v $&storage_drift" >> decision.txt
echo "q_span $&q_span" >> decision.txt
echo "swing_v $&swing" >> decision.txt
echo "o1_span_v $&o1_span" >> decision.txt
.endc

.end
