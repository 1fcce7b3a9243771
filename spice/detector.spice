* ============================================================================
* detector.spice   zero-bias detector pair with unexcited twin
* ============================================================================

* Every MIM lists its top plate first, as LVS reads the drawn cap. The kit's
* MIM generator stops at 30 um, so each 38 um cap is four equal units.

.subckt detector rfin vgb vsh vdet vref vss

* ----------------------------------------------------------------------------
* excited branch A
* ----------------------------------------------------------------------------

* DC block 2.9 pF, attenuator 29 Ohm
* Bottom plates on rfin, where the match absorbs their parasitic.
xcba1 na   rfin sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcba2 na   rfin sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcba3 na   rfin sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcba4 na   rfin sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xraa  na   da   sky130_fd_pr__res_generic_po w=10   l=6

* device A, four units, 400 um
xma1  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma2  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma3  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xma4  da ga vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* gate coupling 3 pF, gate bias 1.2 MOhm
* Coupling cap bottom plates on the drain, whose extracted load comes out of
* the drain pad. Magic extracts the 0.35 um high-po snake under the sized
* name, which the combined models also define.
xcca1 ga   da   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xcca2 ga   da   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xcca3 ga   da   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xcca4 ga   da   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xrga  ga   vgb  vss sky130_fd_pr__res_high_po_0p35 l=1200

* The device alone gives 0.39 pF. This pad and the extracted wiring and
* junctions bring Cd to 0.55 pF, so that the network Q stays near 3 and S11
* holds at every corner. The schematic alone reads Cd about 0.12 pF low.
xcpa  da   vss  sky130_fd_pr__cap_mim_m3_1   w=3.8  l=3.8

* video output, 20 kOhm and 0.5 pF
xria  da   vdet vss sky130_fd_pr__res_high_po_0p35 l=19
xcva  vdet vss  sky130_fd_pr__cap_mim_m3_1   w=15.7 l=15.7

* ----------------------------------------------------------------------------
* twin branch B, no RF
* ----------------------------------------------------------------------------

xcbb1 nb   vss  sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcbb2 nb   vss  sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcbb3 nb   vss  sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xcbb4 nb   vss  sky130_fd_pr__cap_mim_m3_1   w=19   l=19
xrab  nb   db   sky130_fd_pr__res_generic_po w=10   l=6

xmb1  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb2  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb3  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmb4  db gb vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

xccb1 gb   db   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xccb2 gb   db   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xccb3 gb   db   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xccb4 gb   db   sky130_fd_pr__cap_mim_m3_1   w=19.3 l=19.3
xrgb  gb   vgb  vss sky130_fd_pr__res_high_po_0p35 l=1200

xcpb  db   vss  sky130_fd_pr__cap_mim_m3_1   w=3.8  l=3.8

xrib  db   vref vss sky130_fd_pr__res_high_po_0p35 l=19
xcvb  vref vss  sky130_fd_pr__cap_mim_m3_1   w=15.7 l=15.7

* ----------------------------------------------------------------------------
* video shunt
* ----------------------------------------------------------------------------

* The shunt's conductance is I / VT of its subthreshold current, which falls
* as the die warms, so VREF - VDET is divided down more when cold. No DC
* flows, because VDET and VREF both sit at 0 V.
xmsh  vdet vsh vref vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58   $ unit of the replica, a27 near 0.63

.ends detector
