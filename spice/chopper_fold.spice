* ============================================================================
* chopper_fold.spice   NMOS demodulating chopper at the folding nodes
* ============================================================================

.subckt chopper_fold da db sa sb p1 p2 vss

* A mismatch of on-resistance between the straight and crossed switch of one
* folding node acts as an offset that is not chopped, and it grows as the
* clock's overdrive falls with the supply. W = 4 um keeps it near 1 uV.

* straight, phase 1
xs1 da p1 sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 db p1 sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossed, phase 2
xc1 da p2 sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 db p2 sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends chopper_fold
