amplifier loop gain, phase margins, closed-loop gain and clip level
* ============================================================================
* loop.sp   FDDA loop with choppers held, driving the video filter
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

.param asp=0 asn=0 aip=0 ain=0 aicm=0 ldm=1e-12 cdm=1e-18 lcm=1e-12 ccm=1e-18

* supply, bias, clock held in the straight phase
vdd    vdd  0    {vdd}
xbias  vbn  vbp  vcm  vgb  vsh  vdd 0 bias
vclk   clk0 0    {vdd}
rclk   clk0 clk  1k
xclk   clk  p1   p1b  p2   p2b vdd 0 nonoverlap

* input through the detector's video resistance
vsp    sp   0    dc 0 ac {asp}
vsn    sn   0    dc 0 ac {asn}
rsp    sp   vref 270k
rsn    sn   vdet 270k

* amplifier
xchin  vref vdet gsp  gsn  p1 p1b p2 p2b vdd 0 chopper_tg
xchfb  fbpi fbni gfp  gfn  p1 p1b p2 p2b vdd 0 chopper_tg
xpairs gsp  gsn  gfp  gfn  tails tailf da db vdd pairs
xfold  da   db   sa   sb   p1 p2 0 chopper_fold
xamp   tails tailf da db sa sb cmi outp outn p1b p2b vbp vcm vbnc gna gnb vdd 0 fdda
xdiv   outp outn fbp  fbn  cm 0 divider
xvf    outp outn vop  von  0 video_filter

* trim at code zero
xtrim  vbnc gna gnb 0 0 0 0 0 0 0 0 0 vbp vdd 0 trim_dac

* The loops are broken with a DC-closed, AC-open inductor at high-impedance
* inputs (the feedback chopper and the CMFB gate), so the breaks load nothing.
lbp    fbp  fbpi {ldm}
lbn    fbn  fbni {ldm}
cbp    fbpi ip   {cdm}
cbn    fbni in   {cdm}
vip    ip   0    dc 0 ac {aip}
vin    in   0    dc 0 ac {ain}
lcm    cm   cmi  {lcm}
ccm    cmi  icm  {ccm}
vicm   icm  0    dc 0 ac {aicm}

.control

* closed-loop gain at 100 Hz
alterparam asp=0.5
alterparam asn=-0.5
reset
ac dec 10 10 10meg
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=100
meas ac closed_loop_bw_hz when gain=(gain_db-3.0103) fall=1

* differential loop
alterparam asp=0
alterparam asn=0
alterparam aip=0.5
alterparam ain=-0.5
alterparam ldm=1e9
alterparam cdm=1
reset
ac dec 40 10 100meg
let tdm = -(v(fbp)-v(fbn))/(v(fbpi)-v(fbni))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
wrdata loop_dm.dat tdm_db tdm_deg
meas ac loop_gain_db find tdm_db at=100
meas ac crossover_hz when tdm_db=0
meas ac tdm_deg_x find tdm_deg when tdm_db=0
let phase_margin_deg = 180 + tdm_deg_x
print phase_margin_deg

* common-mode loop
alterparam aip=0
alterparam ain=0
alterparam ldm=1e-12
alterparam cdm=1e-18
alterparam aicm=1
alterparam lcm=1e9
alterparam ccm=1
reset
ac dec 40 10 100meg
let tcm = -v(cm)/v(cmi)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_loop_gain_db find tcm_db at=100
meas ac cm_crossover_hz when tcm_db=0
meas ac tcm_deg_x find tcm_deg when tcm_db=0
let cm_phase_margin_deg = 180 + tcm_deg_x
print cm_phase_margin_deg

* output clip level, detector side driven negative as under RF
alterparam aicm=0
alterparam lcm=1e-12
alterparam ccm=1e-18
reset
op
let cm_out_v = v(cm)
print cm_out_v
dc vsn -0.5m -40m -0.5m
let vin_dc = -v(sn)
let vout_dc = v(outp)-v(outn)
let ratio = vout_dc/(vin_dc*vout_dc[0]/vin_dc[0])
meas dc clip_in_v find vin_dc when ratio=0.891 fall=1
meas dc clip_v find vout_dc when ratio=0.891 fall=1

.endc

.end
