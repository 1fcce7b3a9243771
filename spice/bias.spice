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

* vbn diode, unit of the vbn definition
xmp3  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn3  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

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
xmtd  pt   pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2   nf=1 ad=2.32 as=2.32 pd=16.58  ps=16.58   $ lvt for headroom at 1.62 V
xmtm  ng   pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2   nf=1 ad=2.32 as=2.32 pd=16.58  ps=16.58

* The loop has a zero-current state. This pull-up is always on and adds
* 0.6 uA to xmta, which moves its gate-source voltage by a few mV only.
xmts  ng   vss  vdd vdd sky130_fd_pr__pfet_01v8     w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Loop current less a PTAT share from vbn, so the difference reaches zero
* near 120 C and the shunt's conductance falls steeply when hot.
xmto  vsh  pt   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2   nf=1 ad=2.32 as=2.32 pd=16.58  ps=16.58
xmtk  vsh  vbn  vss vss sky130_fd_pr__nfet_01v8     w=1.75 l=4 nf=1 ad=0.51 as=0.51 pd=4.08   ps=4.08    $ 0.88 uA PTAT
xmsr  vsh  vsh  vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1   nf=1 ad=8.12 as=8.12 pd=56.58  ps=56.58   $ replica of the 2.5 um shunt, 28:2.5
xcs   vsh  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
