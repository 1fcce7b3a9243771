detector sensitivity at 2.4 GHz and -40 dBm
* ============================================================================
* sensitivity.sp   VREF - VDET with RF on, less RF off, clock held
* ============================================================================

.param prf_dbm=-40

* 6 us at 20 ps with the source prewarped reads 0.45 % under the 10 us, 10 ps
* transient in 30 % of its CPU at tt (front-end notes, section 4.12). The run
* selects that long form with --at rf_long=1.
.param rf_long=0
.csparam long_form={rf_long}

.control
if long_form = 0
  set rf_step = 20p
  set rf_stop = 6u
  set rf_prewarp
end
.endc

.include benches/core_cells.inc
.include benches/core_fixture.inc
.include benches/rf_transient.inc

.end
