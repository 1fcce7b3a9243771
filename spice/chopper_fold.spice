* ============================================================================
* chopper_fold.spice   NMOS demodulating chopper at the folding nodes
* ============================================================================

.subckt chopper_fold da db sa sb p1 p2 vss

* straight, phase 1
xs1 da p1 sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 db p1 sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* crossed, phase 2
xc1 da p2 sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 db p2 sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends chopper_fold
