* ============================================================================
* chopper_tg.spice   input chopper, four CMOS transmission gates
* ============================================================================

.subckt chopper_tg inp inn outp outn p1 p1b p2 p2b vdd vss

* Neither PMOS conducts at the 0 V and 0.40 V inputs, so each one acts as a
* compensating overlap capacitor. W = 3 um cancels the NMOS charge at 0 V.

* straight, phase 1
xs1n inp  p1  outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p inp  p1b outp vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
xs2n inn  p1  outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p inn  p1b outn vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58

* crossed, phase 2
xc1n inp  p2  outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p inp  p2b outn vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
xc2n inn  p2  outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p inn  p2b outp vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58

.ends chopper_tg
