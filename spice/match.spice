* ============================================================================
* match.spice   L-section input match, 2.44 GHz
* ============================================================================

.subckt match rf rfin vss coil_tc=0

* shunt capacitor, 50 Ohm side
xcs   rf   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The coil sits off the drawn core and the PDK has no inductor model, so it is
* an ideal inductor with its loss as a series resistor for Q = 15 at 2.44 GHz.
* coil_tc gives that loss a coefficient per kelvin from 27 C, zero for the
* fixed-Q coil of the specification.
lcoil rf   coil 9.35n
rcoil coil rfin 9.556 tc1={coil_tc}

.ends match
