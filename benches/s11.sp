match and detector input reflection, port AC analysis
* ============================================================================
* s11.sp   port impedance of match, core and bias, 2.3 to 2.6 GHz
* ============================================================================

.include benches/core_cells.inc
.include benches/core_fixture.inc

* 50 Ohm port
vport src  0  dc 0 ac 1
rport src  rf 50

.control
ac lin 301 2.3g 2.6g
let zin = v(rf)/(-i(vport))
wrdata s11.dat zin
.endc

.end
