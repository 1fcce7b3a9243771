match and detector input reflection, port AC analysis
* ============================================================================
* s11.sp   port impedance of match, core and bias, 2.3 to 2.6 GHz
* ============================================================================

.include spice/bias.spice
.include spice/core.spice
.include spice/match.spice

* supply and bias
vdd   vdd  0  {vdd}
xbias vbn vbp vcm vgb vdd 0 bias

* held clock
vp1   p1   0  {vdd}
vp1b  p1b  0  0
vp2   p2   0  0
vp2b  p2b  0  {vdd}

* 50 Ohm port
vport src  0  dc 0 ac 1
rport src  rf 50
xmatch rf rfin 0 match
xcore rfin vgb vcm vcm tails tailf da db sa sb p1 p1b p2 p2b vdd 0 core

* amplifier side of the core: tails from vbp, folding nodes held
xmts  tails vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmtf  tailf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
vda   da   0  0.284
vdb   db   0  0.284

.control
ac lin 301 2.3g 2.6g
let zin = v(rf)/(-i(vport))
wrdata s11.dat zin

* own check until the post script reads s11.dat
let s11 = db((zin-50)/(zin+50))
meas ac s11_db_ngspice max s11 from=2.4g to=2.4835g
.endc

.end
