model block: detected voltage of the extracted core under RF, clock held
* ============================================================================
* transient.sp   the sensitivity bench's transient at the model's power
* ============================================================================

* The model bench or the run sets prf_dbm and rf_long. rf_long=0 gives the
* sensitivity bench's 6 us at 20 ps with the source prewarped, whose tail
* estimate reads 0.38 % over the 10 us, 10 ps form of rf_long=1 at tt
* (model notes, section 2.8).
.csparam long_form={rf_long}

.control
if long_form = 0
  set rf_step = 20p
  set rf_stop = 6u
  set rf_prewarp
end
.endc

.include benches/core_fixture.inc
.include benches/rf_transient.inc

.end
