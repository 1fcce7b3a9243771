* ============================================================================
* channel.spice   sutchoprfdet top level
* ============================================================================

.subckt channel vdd vss rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp

* ----------------------------------------------------------------------------
* signal path
* ----------------------------------------------------------------------------
xmatch rf    rfin  vss                                             match
xcore  rfin  vgb   vsh  fbp  fbn  tails tailf da db sa sb p1 p1b p2 p2b vdd vss core
xamp   tails tailf da   db   sa    sb    cm outp outn p1b p2b vbp vcm vbnc gna gnb vdd vss fdda
xdiv   outp  outn  fbp  fbn  cm    vss                             divider
xvf    outp  outn  vop  von  vss                                   video_filter

* ----------------------------------------------------------------------------
* offset trim
* ----------------------------------------------------------------------------
xtrim  vbnc  gna   gnb  tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp vdd vss   trim_dac

* ----------------------------------------------------------------------------
* clock and bias
* ----------------------------------------------------------------------------
xclk   clk   p1    p1b  p2   p2b   vdd   vss                       nonoverlap
xbias  vbn   vbp   vcm  vgb  vsh  vdd   vss                       bias

* ----------------------------------------------------------------------------
* wire-load estimates
* ----------------------------------------------------------------------------
* Routes between blocks that are not drawn yet, at about 0.1 fF/um on metal 2.
* The folding and tail nets run 100 um from the core to the amplifier.
cw_tails tails vss 10f
cw_tailf tailf vss 10f
cw_da    da    vss 10f
cw_db    db    vss 10f
cw_sa    sa    vss 10f
cw_sb    sb    vss 10f
cw_fbp   fbp   vss 20f
cw_fbn   fbn   vss 20f
cw_outp  outp  vss 30f
cw_outn  outn  vss 30f
cw_p1    p1    vss 30f
cw_p1b   p1b   vss 30f
cw_p2    p2    vss 30f
cw_p2b   p2b   vss 30f
cw_vgb   vgb   vss 10f
cw_vsh   vsh   vss 10f
cw_rfin  rfin  vss 5f

.ends channel
