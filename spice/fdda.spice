* ============================================================================
* fdda.spice   folded-cascode FDDA core, CMFB and output followers
* ============================================================================

.subckt fdda tails tailf da db sa sb cm outp outn p1b p2b vbp vcm vbnc gna gnb vdd vss

* ----------------------------------------------------------------------------
* tail sources
* ----------------------------------------------------------------------------
xmts   tails vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=30    l=4    nf=15 ad=4.64   as=4.64   pd=36.64  ps=36.64   $ fifteen bias-unit fingers, 15 uA for noise
xmtf   tailf vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=30    l=4    nf=15 ad=4.64   as=4.64   pd=36.64  ps=36.64   $ equal tails set the gm ratio

* ----------------------------------------------------------------------------
* folding sinks
* ----------------------------------------------------------------------------
xmsfa  vbs   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=6     l=4    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16    $ three fingers, as the tails are drawn
xmsd   vbs   vbs   vss   vss   sky130_fd_pr__nfet_01v8     w=12    l=15   nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16   $ sink unit finger w=4 l=15, strong inversion
xms1   da    vbs   vss   vss   sky130_fd_pr__nfet_01v8     w=64    l=15   nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22   $ Vdsat under 0.25 V, 960 um^2 for flicker
xms2   db    vbs   vss   vss   sky130_fd_pr__nfet_01v8     w=64    l=15   nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22 
xmv1   da    vcmfb vss   vss   sky130_fd_pr__nfet_01v8     w=8     l=6    nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74   $ CMFB share, two fingers at balance
xmv2   db    vcmfb vss   vss   sky130_fd_pr__nfet_01v8     w=8     l=6    nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74 

* ----------------------------------------------------------------------------
* NMOS cascodes
* ----------------------------------------------------------------------------
xmbnf  vbnc  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 1 uA into the cascode bias
xmbn   vbnc  vbnc  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=5    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ weak device, folding nodes near 0.3 V

* W/L = 16 sets the folding nodes 20 mV lower than W/L = 32 would, and the
* signal pair needs that drain-source voltage at ff, 1.62 V and 85 C.
xmna   oa    gna   sa    vss   sky130_fd_pr__nfet_01v8     w=128   l=8    nf=16 ad=18.56  as=20.88  pd=132.64 ps=149.22   $ 1024 um^2, its mismatch is not chopped
xmnb   ob    gnb   sb    vss   sky130_fd_pr__nfet_01v8     w=128   l=8    nf=16 ad=18.56  as=20.88  pd=132.64 ps=149.22 

* ----------------------------------------------------------------------------
* top sources, their chopper and PMOS cascodes
* ----------------------------------------------------------------------------
xmta   ta    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=6     l=4    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16    $ three fingers
xmtb   tb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=6     l=4    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16  
xmk1   ta    p1b   ua    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ CH_top, straight
xmk2   tb    p1b   ub    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  
xmk3   ta    p2b   ub    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ CH_top, crossed
xmk4   tb    p2b   ua    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  
xmbps  vbpc  vbs   vss   vss   sky130_fd_pr__nfet_01v8     w=4     l=15   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 1 uA out of the cascode bias
xmbp   vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ weak device, top sources keep 0.3 V
xmpa   oa    vbpc  ua    vdd   sky130_fd_pr__pfet_01v8     w=32    l=4    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74   $ large area, its mismatch is not chopped
xmpb   ob    vbpc  ub    vdd   sky130_fd_pr__pfet_01v8     w=32    l=4    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74 

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
xcca   oa    vss   sky130_fd_pr__cap_mim_m3_1 w=39 l=39   $ 3 pF
xccb   ob    vss   sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* ----------------------------------------------------------------------------
* common-mode feedback
* ----------------------------------------------------------------------------
xmct   cmt   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=6     l=4    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16    $ three fingers
xmc1   cmx   cm    cmt   cmt   sky130_fd_pr__pfet_01v8_lvt w=4     l=3    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ output common mode, gm held down for CM phase margin
xmc2   vcmfb vcm   cmt   cmt   sky130_fd_pr__pfet_01v8_lvt w=4     l=3    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ reference
xmc3   cmx   cmx   vss   vss   sky130_fd_pr__nfet_01v8     w=6     l=6    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16  
xmc4   vcmfb vcmfb vss   vss   sky130_fd_pr__nfet_01v8     w=6     l=6    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16    $ short L keeps the mirror pole high

* ----------------------------------------------------------------------------
* output followers
* ----------------------------------------------------------------------------
xmfr   vbf   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2     l=4    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  
xmfd   vbf   vbf   vss   vss   sky130_fd_pr__nfet_01v8     w=8     l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58 
xmfa   vdd   oa    outn  vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ lvt keeps OA low enough at 1.62 V
xmfb   vdd   ob    outp  vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58 
xmfsa  outn  vbf   vss   vss   sky130_fd_pr__nfet_01v8     w=32    l=1    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74   $ 4 uA
xmfsb  outp  vbf   vss   vss   sky130_fd_pr__nfet_01v8     w=32    l=1    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74 

.ends fdda
