match and detector input reflection, port AC analysis
* ============================================================================
* s11.sp   port impedance of match, detector and bias, 2.3 to 2.6 GHz
* ============================================================================

.include spice/bias.spice
.include spice/detector.spice
.include spice/match.spice

* supply and bias
vdd   vdd  0  {vdd}
xbias vbn vbp vcm vgb vdd 0 bias

* 50 Ohm port
vport src  0  dc 0 ac 1
rport src  rf 50
xmatch rf rfin 0 match
xdet  rfin vgb vdet vref 0 detector

* signal pair gates as the video load, tail from vbp
xtail tail vbp vdd  vdd  sky130_fd_pr__pfet_01v8     w=10  l=4 nf=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xpa   0    vdet tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4  pd=102.9 ps=123.48
xpb   0    vref tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4  pd=102.9 ps=123.48

.control
ac lin 301 2.3g 2.6g
let zin = v(rf)/(-i(vport))
wrdata s11.dat zin

* own check until the post script reads s11.dat
let s11 = db((zin-50)/(zin+50))
meas ac s11_db_ngspice max s11 from=2.4g to=2.4835g
.endc

.end
