* ============================================================================
* core_fixture.inc   match, core and bias with the clock held
* ============================================================================

* ----------------------------------------------------------------------------
* supply, bias and held clock
* ----------------------------------------------------------------------------
* phase1 = 0 opens every input switch.
.param phase1=1
vdd    vdd  0    {vdd}
xbias  vbn  vbp  vcm  vgb  vsh  vdd  0  bias
vp1    p1   0    {vdd*phase1}
vp1b   p1b  0    {vdd*(1 - phase1)}
vp2    p2   0    0
vp2b   p2b  0    {vdd}

* ----------------------------------------------------------------------------
* match and core, RF at node rf
* ----------------------------------------------------------------------------
* coil_tc is the coil loss's coefficient per kelvin, zero for the fixed-Q
* coil, which a run can override.
.param coil_tc=0
xmatch rf   rfin 0    match coil_tc={coil_tc}
xcore  rfin vgb  vsh  vcm  vcm  tails tailf da db sa sb p1 p1b p2 p2b vdd 0 core
cwrfin rfin 0    5f
cwvgb  vgb  0    10f
cwvsh  vsh  0    10f

* ----------------------------------------------------------------------------
* amplifier side of the core
* ----------------------------------------------------------------------------
* The folding nodes are low-impedance cascode sources in the channel, so
* holding them at the channel's operating point (tt, clock high) gives the
* pair gates their load with half of the channel's transistors. The
* feedback pair's gates sit at VCM, as the loop holds them.
xmts   tails vbp vdd  vdd  sky130_fd_pr__pfet_01v8 w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
xmtf   tailf vbp vdd  vdd  sky130_fd_pr__pfet_01v8 w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
vda    da   0    0.269
vdb    db   0    0.269
