* ============================================================================
* core.spice   detector pair, choppers and input pairs
* ============================================================================

* The straight phase maps VREF to the positive gate, because VDET swings
* negative with RF power.

.subckt core rfin vgb vsh fbp fbn tails tailf da db sa sb p1 p1b p2 p2b vdd vss

* detector and its twin
xdet   rfin vgb vsh vdet vref vss                     detector

* input and feedback choppers
xchin  vref vdet gsp  gsn  p1 p1b p2 p2b vdd vss      chopper_tg
xchfb  fbp  fbn  gfp  gfn  p1 p1b p2 p2b vdd vss      chopper_tg

* input pairs
xpairs gsp  gsn  gfp  gfn  tails tailf da db vdd      pairs

* demodulator at the folding nodes
xfold  da   db   sa   sb   p1 p2 vss                  chopper_fold

.ends core
