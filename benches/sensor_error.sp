offset sensor error referred to the channel input
* ============================================================================
* sensor_error.sp   calibration sensor's own error behind the video filter
* ============================================================================

.include spice/bias.spice
.include spice/video_filter.spice
.include spice/cal_sensor.spice

.param period = 20u
.param start  = 1u
.param lag    = 3n
.param amp    = 0.1
.param step   = 1m
.param gain   = 31.667

* Triangle peak of the filtered wave, tau 160 us. The sources start at this
* value so that the filter begins close to its periodic steady state.
.param tau    = 160u
.param tri    = {amp*period/(4*tau)}

* channel output common mode at slow, typical and fast
.param cm = {vdd < 1.7 ? 0.342 : (vdd > 1.9 ? 0.472 : 0.432)}

* supplies
vsup  vdd    0  {vdd}
vbias vddb   0  {vdd}

xbias vbn vbp vcm vgb vsh vddb 0 bias

* ----------------------------------------------------------------------------
* channel outputs and video filter
* ----------------------------------------------------------------------------

* The wave is high while CLK is high and settles in 100 ns. The DC step
* arrives in the reset period between the two decisions.
vcmp  cmp    0    {cm}
vcmn  cmn    0    {cm}
vprp  prp    cmp  pwl(0 {amp/2-tri/2} {start+20n} {amp/2-tri/2} {start+21n} 0)
vprn  prn    cmn  pwl(0 {tri/2-amp/2} {start+20n} {tri/2-amp/2} {start+21n} 0)
vsqp  sqp    prp  pulse({-amp/2} {amp/2} {start+20n} 100n 100n {period/2-100n} {period})
vsqn  sqn    prn  pulse({amp/2} {-amp/2} {start+20n} 100n 100n {period/2-100n} {period})
vdcp  dcp    sqp  pwl(0 0 {start+7*period+5u} 0 {start+7*period+6u} {step/2})
vdcn  dcn    sqn  pwl(0 0 {start+7*period+5u} 0 {start+7*period+6u} {-step/2})

* follower source resistance, 7.5 kOhm
xrop  dcp    outp  0 sky130_fd_pr__res_high_po w=1 l=23
xron  dcn    outn  0 sky130_fd_pr__res_high_po w=1 l=23
xvf   outp   outn  vop  von  0  video_filter

* unloaded copy, the reference for the sensor's kickback
xrrp  dcp    outpr 0 sky130_fd_pr__res_high_po w=1 l=23
xrrn  dcn    outnr 0 sky130_fd_pr__res_high_po w=1 l=23
xvfr  outpr  outnr vopr vonr 0  video_filter

* ----------------------------------------------------------------------------
* clock and controls
* ----------------------------------------------------------------------------

vclk  clkin  0  pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
xrclk clkin  clk   sky130_fd_pr__res_generic_po w=1 l=20

* RST in periods 0, 7 and 14, INTEG in 1 to 6 and 8 to 13, EN low after
* period 14. SWAP runs S C C S S C in each window.
vrst  rstin  0  pulse(0 {vdd} {start+lag} 1n 1n {period-1n} {7*period})
vint  intin  0  pulse(0 {vdd} {start+period+lag} 1n 1n {6*period-1n} {7*period})
vswp  swpin  0  pwl(0 0
+ {start+2*period+lag} 0 {start+2*period+lag+1n} {vdd} {start+4*period+lag} {vdd} {start+4*period+lag+1n} 0
+ {start+6*period+lag} 0 {start+6*period+lag+1n} {vdd} {start+7*period+lag} {vdd} {start+7*period+lag+1n} 0
+ {start+9*period+lag} 0 {start+9*period+lag+1n} {vdd} {start+11*period+lag} {vdd} {start+11*period+lag+1n} 0
+ {start+13*period+lag} 0 {start+13*period+lag+1n} {vdd} {start+14*period+lag} {vdd} {start+14*period+lag+1n} 0)
ven   enin   0  pwl(0 {vdd} {start+15*period+lag} {vdd} {start+15*period+lag+1n} 0)

xrrst rstin  rst     sky130_fd_pr__res_generic_po w=1 l=20
xrint intin  integ   sky130_fd_pr__res_generic_po w=1 l=20
xrswp swpin  swap    sky130_fd_pr__res_generic_po w=1 l=20
xren  enin   en      sky130_fd_pr__res_generic_po w=1 l=20

xdut  vop von clk en rst integ swap dec vbp vdd 0 cal_sensor
cdec  dec    0    5f

.tran 2n {start+17*period} 0 50n
.save v(vdd) v(vop) v(von) v(vopr) v(vonr) v(dec) v(xdut.ca) v(xdut.cb) v(xdut.p1) v(xdut.n1) i(vsup)

.control
run

* deck parameters again, the control language cannot see them
let period = 20u
let start  = 1u
let lag    = 3n
let step   = 1m
let gain   = 31.667
let vsupply = v(vdd)[0]

let tw1  = start + period + lag
let tw2  = start + 8*period + lag
let tc1  = start + 7*period + lag
let tc2  = start + 14*period + lag
let tidl = start + 16*period

let y  = v(xdut.ca) - v(xdut.cb)
let d  = v(xdut.p1) - v(xdut.n1)
let vr = v(vopr) - v(vonr)
let vk = v(vop) - v(von) - vr

* Input mean over each window, taken on the unloaded copy, so the error
* includes what the sensor's own kickback does to VOP - VON.
meas tran m1 avg vr from=$&tw1 to=$&tc1
meas tran m2 avg vr from=$&tw2 to=$&tc2
meas tran kick1 avg vk from=$&tw1 to=$&tc1
meas tran kick2 avg vk from=$&tw2 to=$&tc2

* auto-zero end, the hold before integration
let ta = tw1 - 50n
meas tran y_az find y at=$&ta
meas tran d_az find d at=$&ta

* First-stage input just before each compare, while the plates sit on vbnc,
* and once they hold the second window's integrator, for the coupling.
let tp1 = start + 7*period - 50n
let tp2 = start + 14*period - 50n
let tq2 = start + 14*period + 2u
meas tran d_p1 find d at=$&tp1
meas tran d_p2 find d at=$&tp2
meas tran d_q2 find d at=$&tq2

* held integrator at each compare
let th1 = tc1 + 5u
let th2 = tc2 + 5u
meas tran y0 find y at=$&th1
meas tran y1 find y at=$&th2

* decisions at the end of each reset period
let te1 = tc1 + period - 5n
let te2 = tc2 + period - 5n
meas tran vdec0 find v(dec) at=$&te1
meas tran vdec1 find v(dec) at=$&te2

* swing of both windows
meas tran ymax max y from=$&tw1 to=$&tc2
meas tran ymin min y from=$&tw1 to=$&tc2
meas tran camin min v(xdut.ca) from=$&tw1 to=$&tc2
meas tran camax max v(xdut.ca) from=$&tw1 to=$&tc2

* supply while integrating and through the reset period after it, and the
* idle sensor's pull on the filter
let tr1 = tc1 + period
meas tran iact avg i(vsup) from=$&tw1 to=$&tc1
meas tran irst avg i(vsup) from=$&tc1 to=$&tr1
let ti1 = tidl + 10u
let ti2 = tidl + period
meas tran iidl avg i(vsup) from=$&ti1 to=$&ti2
meas tran kidl1 avg vk from=$&tidl to=$&ti1
meas tran kidl2 avg vk from=$&ti1 to=$&ti2

* The coupling comes from the second compare, whose held integrator is
* large. A coupling out of range would give a trip point too far from the
* first stage's own to trust, so the deck stops instead of printing a figure.
let dm = m2 - m1
let k = (d_q2 - d_p2)/y1
let g = (y1 - y0)/dm
if abs(y1) < 1m | abs(k) < 0.5 | abs(k) > 1.1
  echo "error: first-stage coupling $&k at a held integrator of $&y1"
  quit 1
end
if dm < 0.1*step | abs(m1) > 2m | abs(m2) > 2m
  echo "error: window means $&m1 and $&m2 out of range"
  quit 1
end
if abs(g) < 10 | abs(g) > 1000
  echo "error: integrator gain $&g out of range"
  quit 1
end

* The first stage trips where its input returns to the auto-zero value,
* which includes any drift of the stored offset up to the compare. The
* threshold is referred through the measured window means, so the filter's
* start transient and the partial step cancel.
let y_th = (d_az - d_p1)/k
let x_th = m1 + (y_th - y0)/g
let error_uv = 1e6*x_th/gain

let window_mean_uv = 1e6*m1
let step_seen_uv = 1e6*dm
let input_kick_uv = 1e6*max(abs(kick1), abs(kick2))
let idle_kick_uv = 1e6*(kidl2 - kidl1)
let threshold_uv = 1e6*(y_th - y_az)
let held_zero_mv = 1e3*(y0 - y_az)
let gain_mv_per_uv = 1e3*g*gain*1e-6
let swing_mv = 1e3*max(abs(ymax), abs(ymin))
let cm_low_mv = 1e3*camin
let cm_high_mv = 1e3*camax
let active_ua = -1e6*iact
let reset_ua = -1e6*irst
let idle_current_na = -1e9*iidl
let dec_zero = vdec0/vsupply
let dec_step = vdec1/vsupply

* The decision on the first window must agree with the sign of its mean
* against the threshold. The trip point is that of the first stage alone, so
* a mean within 0.1 uV (channel input) of it is not judged.
let dec_margin_uv = 1e6*(m1 - x_th)/gain
let dec_agrees = 0
if abs(dec_margin_uv) < 0.1
  let dec_agrees = 1
end
if dec_margin_uv > 0 & dec_zero > 0.5
  let dec_agrees = 1
end
if dec_margin_uv <= 0 & dec_zero < 0.5
  let dec_agrees = 1
end

echo "error_uv = $&error_uv"
echo "window_mean_uv = $&window_mean_uv"
echo "step_seen_uv = $&step_seen_uv"
echo "input_kick_uv = $&input_kick_uv"
echo "idle_kick_uv = $&idle_kick_uv"
echo "threshold_uv = $&threshold_uv"
echo "held_zero_mv = $&held_zero_mv"
echo "gain_mv_per_uv = $&gain_mv_per_uv"
echo "coupling = $&k"
echo "swing_mv = $&swing_mv"
echo "cm_low_mv = $&cm_low_mv"
echo "cm_high_mv = $&cm_high_mv"
echo "dec_zero = $&dec_zero"
echo "dec_step = $&dec_step"
echo "dec_margin_uv = $&dec_margin_uv"
echo "dec_agrees = $&dec_agrees"
echo "active_ua = $&active_ua"
echo "reset_ua = $&reset_ua"
echo "idle_current_na = $&idle_current_na"
.endc

.end
