detector sensitivity at 2.4 GHz and -40 dBm
* ============================================================================
* sensitivity.sp   VREF - VDET with RF on, less RF off, clock held
* ============================================================================

.param prf_dbm=-40

.include benches/core_cells.inc
.include benches/core_fixture.inc
.include benches/rf_transient.inc

.end
