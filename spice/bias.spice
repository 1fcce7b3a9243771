* ============================================================================
* bias.spice   beta-multiplier reference, VCM and detector gate bias
* ============================================================================

.subckt bias vbn vbp vcm vgb vsh vdd vss

* ----------------------------------------------------------------------------
* core
* ----------------------------------------------------------------------------

* PMOS mirror, unit of the vbp definition
xmp1  n1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp2  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* weak-inversion pair, 1:8
xmn1  n1  n1  vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2a vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2b vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2c vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2d vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2e vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2f vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2g vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmn2h vbp n1  ns  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

* reference resistor, 67 kOhm
xrc   ns  vss vss sky130_fd_pr__res_high_po w=1 l=206

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------

* The pull-up gate sits on vbn, so it is fully on only while the core is
* dead and keeps to tens of nA once the core runs.
xmsp  st  vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn  st  vbn vss vss sky130_fd_pr__nfet_01v8 w=2   l=4  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmsk  vbp st  vss vss sky130_fd_pr__nfet_01v8 w=1   l=1  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* distribution
* ----------------------------------------------------------------------------

* vbn diode, four times the unit's area for the shunt's PTAT share
xmp3  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8  l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCM, 1 uA into 400 kOhm
xmp4  vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xrv   vcm vss vss sky130_fd_pr__res_high_po w=1 l=1240

* The resistor drop alone is PTAT and would reach 0.47 V at ff and 70 C.
* This diode takes a few percent of the current there and almost none cold.
xmv   vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ----------------------------------------------------------------------------
* detector gate bias
* ----------------------------------------------------------------------------

* PTAT current, two units in series for about 1/2
xmp5a p5a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp5b vgb vbp p5a vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* replica, four units equal to the detector's
xmr1  vgb vgb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmr2  vgb vgb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmr3  vgb vgb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmr4  vgb vgb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* decoupling, keeps RF from the excited gate off the twin
xcg   vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* video shunt gate bias
* ----------------------------------------------------------------------------

* Threshold-referenced loop: the weak-inversion gate-source voltage of xmta
* sits across xrt, so the loop current falls by about 0.3 %/K.
xmta  ng   vr   vss vss sky130_fd_pr__nfet_01v8     w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ weak inversion for a CTAT Vgs
xmtb  pt   ng   vr  vss sky130_fd_pr__nfet_01v8     w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xrt   vr   vss  vss sky130_fd_pr__res_high_po w=1 l=1200                                             $ 390 kOhm, 1.3 uA at 27 C
xmtd  pt   pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6   nf=1 ad=6.96 as=6.96 pd=48.58  ps=48.58   $ lvt for headroom, 144 um^2 for match
xmtm  ng   pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6   nf=1 ad=6.96 as=6.96 pd=48.58  ps=48.58

* The loop has a zero-current state. This pull-up is always on and adds
* 0.6 uA to xmta, which moves its gate-source voltage by a few mV only.
xmts  ng   vss  vdd vdd sky130_fd_pr__pfet_01v8     w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The replica takes the loop current less a PTAT share of a quarter of it,
* 1.25 uA at -40 C and 0.69 uA at 85 C at tt. A larger share would steepen
* the law when hot, but it multiplies each mirror's error in the shunt's
* conductance, and that error sets the drift over mismatch.
xmto  vsh  pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24  l=6   nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58   $ equal to xmtd, 1.24 uA at 27 C
xmtk  vsh  vbn  vss vss sky130_fd_pr__nfet_01v8     w=3.7 l=16  nf=1 ad=1.073 as=1.073 pd=7.98  ps=7.98    $ 0.30 uA PTAT, long for match

* diode replica, sixteen units of the 7.5 x 3 um shunt
xmsr1  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr2  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr3  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr4  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr5  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr6  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr7  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr8  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr9  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr10 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr11 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr12 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr13 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr14 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr15 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsr16 vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3   nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

xcs   vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
