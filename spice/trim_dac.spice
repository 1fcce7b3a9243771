* ============================================================================
* trim_dac.spice   signed offset trim on the NMOS cascode gates
* ============================================================================

.subckt trim_dac vbnc gna gnb tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp vdd vss

* ----------------------------------------------------------------------------
* gate resistors
* ----------------------------------------------------------------------------
* The steered current returns to vbnc through one of these, so the gate that
* receives it rises by I R and the other stays at vbnc.
xra    gna   vbnc  vss   sky130_fd_pr__res_high_po   w=1     l=62                    $ 20 kOhm, 0.7 nA gives 14 uV
xrb    gnb   vbnc  vss   sky130_fd_pr__res_high_po   w=1     l=62
xcab   gna   gnb   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                              $ 1.8 pF, ties the gates above 10 kHz as the shared net did

* ----------------------------------------------------------------------------
* unit current
* ----------------------------------------------------------------------------
* Two 16 um devices in series stand for L = 32 um, beyond the model's range.
xmr1a  nra   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ about 45 nA from the bias unit
xmr1b  nr    vbp   nra   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=16   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr2   nr    nr    vss   vss   sky130_fd_pr__nfet_01v8     w=4     l=16   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ large area, sets the LSB spread
xmr3   vbt   nr    vss   vss   sky130_fd_pr__nfet_01v8     w=4     l=16   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmrd   vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=26.88 l=8    nf=64 ad=3.9    as=3.9    pd=30    ps=30      $ 64 units, about 0.7 nA a unit

* ----------------------------------------------------------------------------
* binary-weighted sources
* ----------------------------------------------------------------------------
xms0   s0    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1   s1    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=8    nf=2  ad=0.1218 as=0.1827 pd=1.42   ps=2.13
xms2   s2    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.68  l=8    nf=4  ad=0.2436 as=0.3045 pd=2.84   ps=3.55
xms3   s3    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.36  l=8    nf=8  ad=0.4872 as=0.5481 pd=5.68   ps=6.39
xms4   s4    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=6.72  l=8    nf=16 ad=0.9744 as=1.0353 pd=11.36  ps=12.07
xms5   s5    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=13.44 l=8    nf=32 ad=1.9488 as=2.0097 pd=22.72  ps=23.43
xms6   s6    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=26.88 l=8    nf=64 ad=3.9    as=3.9    pd=30     ps=30
xms7   s7    vbt   vdd   vdd   sky130_fd_pr__pfet_01v8     w=53.76 l=8    nf=128 ad=7.8   as=7.8    pd=60     ps=60

* ----------------------------------------------------------------------------
* bit switches
* ----------------------------------------------------------------------------
* An unset bit's current goes straight into vbnc, so vbnc carries the same
* total at every code and code zero leaves both gates exactly at vbnc.
xmt0   s0    tm0b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long L against leakage at 85 C
xmd0   s0    tm0   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt1   s1    tm1b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1   s1    tm1   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt2   s2    tm2b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2   s2    tm2   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt3   s3    tm3b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3   s3    tm3   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt4   s4    tm4b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd4   s4    tm4   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt5   s5    tm5b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd5   s5    tm5   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt6   s6    tm6b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd6   s6    tm6   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmt7   s7    tm7b  tx    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd7   s7    tm7   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* sign switch
* ----------------------------------------------------------------------------
* A positive code raises gnb, which lowers OUTP - OUTN.
xmpb   tx    tsign gnb   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmpa   tx    tsignb gna  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* control inverters
* ----------------------------------------------------------------------------
xmi0n  tm0b  tm0   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi0p  tm0b  tm0   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi1n  tm1b  tm1   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1p  tm1b  tm1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi2n  tm2b  tm2   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi2p  tm2b  tm2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi3n  tm3b  tm3   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi3p  tm3b  tm3   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi4n  tm4b  tm4   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi4p  tm4b  tm4   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi5n  tm5b  tm5   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi5p  tm5b  tm5   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi6n  tm6b  tm6   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi6p  tm6b  tm6   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi7n  tm7b  tm7   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi7p  tm7b  tm7   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmisn  tsignb tsign vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmisp  tsignb tsign vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends trim_dac
