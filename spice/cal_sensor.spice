* ============================================================================
* cal_sensor.spice   chopped offset integrator and auto-zeroed comparator
* ============================================================================

.subckt cal_sensor outp outn clk en rst integ swap dec vbp vdd vss

* The inputs keep the names OUTP and OUTN, but the channel connects them to
* the video filter's outputs VOP and VON.

* ----------------------------------------------------------------------------
* local bias
* ----------------------------------------------------------------------------

* enable
xenn   enb   en    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xenp   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* The power switch sits in the source of the vbp copy, so that copy and
* every mirror below carry nothing while EN is low.
xmen   ven   enb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmr    vbnl  vbp   ven   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ one bias unit, 1.2 uA
xmrd   vbnl  vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ NMOS unit
xmrk   vbnl  enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* PMOS unit
xmpu   vbpl  vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpd   vbpl  vbpl  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpk   vbpl  en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* quarter units for the integrator, whose output resistance goes as 1/I^2
xmqn   vbnq  vbpl  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xmqd   vbnq  vbnq  vss   vss   sky130_fd_pr__nfet_01v8     w=8     l=4    nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74   $ four unit fingers
xmqk   vbnq  enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xmqp   vbpq  vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xmqe   vbpq  vbpq  vdd   vdd   sky130_fd_pr__pfet_01v8     w=8     l=4    nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74   $ four unit fingers
xmqq   vbpq  en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

* cascode gates
xmbnf  vbnc  vbpl  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmbn   vbnc  vbnc  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=5    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ weak device, also the output CM reference
xmbps  vbpc  vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmbp   vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ weak device, top sources keep 0.3 V

* ----------------------------------------------------------------------------
* input swap
* ----------------------------------------------------------------------------

* The PMOS never conducts at inputs near 0.4 V. It balances the NMOS charge
* and gives the gate drivers the load of the output swap.

xsian  outp  sis   ia    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ straight
xsiap  outp  sisb  ia    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsibn  outn  sis   ib    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsibp  outn  sisb  ib    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsicn  outp  sic   ib    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ crossed
xsicp  outp  sicb  ib    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsidn  outn  sic   ia    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsidp  outn  sicb  ia    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  

* ----------------------------------------------------------------------------
* transconductor
* ----------------------------------------------------------------------------

* degenerated pair
xmta   sa    vbpl  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ 1.2 uA a side
xmtb   sb    vbpl  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrdeg  sa    sb    vss   sky130_fd_pr__res_high_po   w=0.35  l=108                                                 $ 100 kOhm, gm near 4.5 uS behind the video filter
xm1a   fa    ia    sa    sa    sky130_fd_pr__pfet_01v8_lvt w=8     l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58    $ lvt and own well, inputs at 0.34 V; area for the swap residual
xm1b   fb    ib    sb    sb    sky130_fd_pr__pfet_01v8_lvt w=8     l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* folding sinks and NMOS cascodes
xmfa   fa    vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ the tail's unit
xmfc   fa    vbnq  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ and a quarter for the cascode
xmfb   fb    vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xmfd   fb    vbnq  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xmna   oa    ga    fa    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xmnb   ob    gb    fb    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  

* The integrator leaks through the output resistance, and the leak weighs the
* two halves of each chopper period unequally. Gain boosting of the NMOS
* cascodes lifts that side from about 2 GOhm to well above the PMOS side.
xmga   ga    fa    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  
xmgb   gb    fb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  
xmla   ga    vbpq  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ quarter unit
xmlb   gb    vbpq  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  

* top sources, half fixed and half from the CMFB, with PMOS cascodes
xmpa   ta    vbpq  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ eighth unit
xmpb   tb    vbpq  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmqa   ta    vcmfb vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ half the reference side
xmqb   tb    vcmfb vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmca   oa    vbpc  ta    vdd   sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmcb   ob    vbpc  tb    vdd   sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* common-mode feedback
* ----------------------------------------------------------------------------

* Gate sensing keeps the differential output resistance in the gigaohms.
xmks   ks    vbnq  vss   vss   sky130_fd_pr__nfet_01v8     w=4     l=4    nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16    $ two quarter units
xmk1   kx    oa    ks    vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xmk2   kx    ob    ks    vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xmk3   vcmfb vbnc  ks    vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xmk4   vcmfb vbnc  ks    vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xmkx   kx    kx    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ equal drain voltages
xmkd   vcmfb vcmfb vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  

* ----------------------------------------------------------------------------
* output swap, hold and reset
* ----------------------------------------------------------------------------

xsoan  oa    sos   ca    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ straight
xsoap  oa    sosb  ca    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsobn  ob    sos   cb    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsobp  ob    sosb  cb    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsocn  oa    soc   cb    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ crossed
xsocp  oa    socb  cb    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsodn  ob    soc   ca    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xsodp  ob    socb  ca    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  

* Outside integration both outputs go to one node whose capacitor keeps the
* CMFB loop stable. It is not placed on the outputs themselves, because the
* swap would flip its charge (the switch drop times the capacitance) into
* the integrator at every period.
xhan   oa    integb os   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xhap   oa    integ  os   vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xhbn   ob    integb os   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xhbp   ob    integ  os   vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xcos   os    vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                         $ 0.4 pF

* reset, the capacitors to each other and to the CMFB-held outputs
xrzn   ca    az    cb    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xrzp   ca    azb   cb    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xran   oa    az    ca    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xrap   oa    azb   ca    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xrbn   ob    az    cb    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xrbp   ob    azb   cb    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  

* integrating capacitors
xcia   ca    vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                         $ 9.8 pF, 0.26 V peak at a 3 sigma offset
xcib   cb    vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ----------------------------------------------------------------------------
* comparator, first stage
* ----------------------------------------------------------------------------

* The comparator sees the integrator only while it compares and auto-zeroes.
* Through integration both plates sit on vbnc, so P1, N1 and O1 stay at their
* auto-zero values and the off switches carry no leakage into the stored
* offset, however far the integrator swings.
xpan   ca    sel   xa    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xpap   ca    selb  xa    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xpbn   cb    sel   xb    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xpbp   cb    selb  xb    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xqan   xa    integ  vbnc vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xqap   xa    integb vbnc vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xqbn   xb    integ  vbnc vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xqbp   xb    integb vbnc vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

* input offset storage
xc1p   xa    p1    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                         $ 0.5 pF
xc1n   xb    n1    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xz1pn  p1    az    vbnc  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xz1pp  p1    azb   vbnc  vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xz1nn  n1    az    o1    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xz1np  n1    azb   o1    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

xmt1   t1    vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm11   d1    p1    t1    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm12   o1    n1    t1    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm13   d1    d1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xm14   o1    d1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  

* ----------------------------------------------------------------------------
* comparator, second stage
* ----------------------------------------------------------------------------

xc2    o1    n2    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xz2nn  n2    az    o2    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xz2np  n2    azb   o2    vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

xmt2   t2    vbnl  vss   vss   sky130_fd_pr__nfet_01v8     w=2     l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm21   d2    vbnc  t2    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm22   o2    n2    t2    vss   sky130_fd_pr__nfet_01v8_lvt w=2     l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  
xm23   d2    d2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  
xm24   o2    d2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  

* The output floats with the bias off and would draw crowbar current in the
* inverter below, so it is pulled low while EN is low.
xm2k   o2    enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

* ----------------------------------------------------------------------------
* decision latch
* ----------------------------------------------------------------------------

* The buffer passes O2 only while RST and the delayed clock are high, so it
* draws no crowbar current while O2 rests near its trip point, and it lets
* go 15 ns after the latch has closed.
xb1n   g1    o2    b1    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb2n   b1    rst   b2    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb3n   b2    clkd  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb1p   g1    o2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb2p   g1    rst   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb3p   g1    clkd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb4n   g2    g1    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb4p   g2    g1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xb5n   g3    g2    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xb5p   g3    g2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* Static latch. The keeper is always on, so QB is held through every edge of
* LE and LEB whatever their skew, and the gate overdrives it while LE is high.
xtn    g3    le    qb    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xtp    g3    leb   qb    vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

xqn    q     qb    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xqp    q     qb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xkn    qb    q     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ weak keeper
xkp    qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  

* DEC = Q and EN
xd1n   dec   qb    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xd2n   dec   enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xd1p   dec   qb    d1p   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xd2p   d1p   enb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* ----------------------------------------------------------------------------
* phase logic
* ----------------------------------------------------------------------------

* The clock is gated by EN, so the delay line and the gates below stay
* still and draw no current while the sensor is idle.
xk1n   clkb  clk   k1    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xk0n   k1    en    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xk1p   clkb  clk   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xk0p   clkb  en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* delayed clock, about 15 ns
xrk    clkb  clkr  vss   sky130_fd_pr__res_high_po   w=0.35  l=108                                                 $ 100 kOhm
xck    clkr  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ 0.2 pF
xk2n   clkd  clkr  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xk2p   clkd  clkr  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xk3n   clkdb clkd  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xk3p   clkdb clkd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* The latch opens only once the delayed clock is high, which keeps it shut
* in the few nanoseconds that RST outlasts the clock edge ending its period.
xe1n   leb   rst   e1    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe2n   e1    clk   e2    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe3n   e2    clkd  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe1p   leb   rst   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe2p   leb   clk   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe3p   leb   clkd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe4n   le    leb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xe4p   le    leb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* Reset and auto-zero start one delay after the falling clock, once the latch
* has closed, and end at the rising clock, before integration starts.
xa1n   azb   rst   a1    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa2n   a1    clkb  a2    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa3n   a2    clkdb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa1p   azb   rst   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa2p   azb   clkb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa3p   azb   clkdb vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa4n   az    azb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xa4p   az    azb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* comparator plates on the integrator while LE or AZ is high
xp1n   sel   leb   p1s   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xp2n   p1s   azb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xp1p   sel   leb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xp2p   sel   azb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xp3n   selb  sel   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xp3p   selb  sel   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* integ and swap complements
xi1n   integb integ vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xi1p   integb integ vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xw1n   swapb swap  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xw1p   swapb swap  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

* Input and output swaps have gates of one form and equal loads, so they
* turn together. A skew would integrate the square wave with the wrong sign.
xo1n   sos   integb vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo2n   sos   swap  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo1p   o3    integb vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xo2p   sos   swap  o3    vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xo3n   sosb  sos   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo3p   sosb  sos   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

xo4n   soc   integb vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo5n   soc   swapb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo4p   o6    integb vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xo5p   soc   swapb o6    vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xo6n   socb  soc   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xo6p   socb  soc   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

xs1n   sis   enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs2n   sis   swap  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs1p   s3    enb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xs2p   sis   swap  s3    vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xs3n   sisb  sis   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs3p   sisb  sis   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

xs4n   sic   enb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs5n   sic   swapb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs4p   s6    enb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xs5p   sic   swapb s6    vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  
xs6n   sicb  sic   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  
xs6p   sicb  sic   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  

.ends cal_sensor
