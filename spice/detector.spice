* ============================================================================
* detector.spice   zero-bias detector pair with unexcited twin
* ============================================================================

.subckt detector rfin vgb vdet vref vss

* ----------------------------------------------------------------------------
* excited branch A
* ----------------------------------------------------------------------------

* DC block 2.9 pF, attenuator 29 Ohm
xcba  rfin na   sky130_fd_pr__cap_mim_m3_1   w=38   l=38
xraa  na   da   sky130_fd_pr__res_generic_po w=10   l=6

* device A, four units, 400 um
xma1  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma2  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma3  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma4  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* gate coupling 3 pF, gate bias 1.2 MOhm
xcca  da   ga   sky130_fd_pr__cap_mim_m3_1   w=38.6 l=38.6
xrga  ga   vgb  vss sky130_fd_pr__res_high_po w=0.35 l=1200

* The device alone gives 0.39 pF. This pad brings Cd to 0.55 pF so that the
* network Q stays near 3 and S11 holds at every corner.
xcpa  da   vss  sky130_fd_pr__cap_mim_m3_1   w=9    l=9

* video output, 20 kOhm and 0.5 pF
xria  da   vdet vss sky130_fd_pr__res_high_po w=0.35 l=19
xcva  vdet vss  sky130_fd_pr__cap_mim_m3_1   w=15.7 l=15.7

* ----------------------------------------------------------------------------
* twin branch B, no RF
* ----------------------------------------------------------------------------

xcbb  vss  nb   sky130_fd_pr__cap_mim_m3_1   w=38   l=38
xrab  nb   db   sky130_fd_pr__res_generic_po w=10   l=6

xmb1  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb2  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb3  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb4  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

xccb  db   gb   sky130_fd_pr__cap_mim_m3_1   w=38.6 l=38.6
xrgb  gb   vgb  vss sky130_fd_pr__res_high_po w=0.35 l=1200

xcpb  db   vss  sky130_fd_pr__cap_mim_m3_1   w=9    l=9

xrib  db   vref vss sky130_fd_pr__res_high_po w=0.35 l=19
xcvb  vref vss  sky130_fd_pr__cap_mim_m3_1   w=15.7 l=15.7

.ends detector
