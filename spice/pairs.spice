* ============================================================================
* pairs.spice   signal and feedback PMOS input pairs
* ============================================================================

* Each device is two units so that the drawn core can place the pairs in
* common centroid. The n-well sits at vdd; its body effect lifts the signal
* pair's sources so that the folding nodes can sit near 0.3 V.

.subckt pairs gsp gsn gfp gfn tails tailf da db vdd

* signal pair, gates near 0 V
xm1a   da    gsp   tails vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7   $ 400 um^2 a device for 2 mV 3 sigma; long L for the folding-node conductance
xm1b   da    gsp   tails vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 
xm2a   db    gsn   tails vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 
xm2b   db    gsn   tails vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 

* feedback pair, gates near VCM, drains crossed
xm3a   db    gfp   tailf vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7   $ equal to the signal pair for the gm ratio
xm3b   db    gfp   tailf vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 
xm4a   da    gfn   tailf vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 
xm4b   da    gfn   tailf vdd   sky130_fd_pr__pfet_01v8_lvt w=80    l=2.5  nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7 

.ends pairs
