model block: detected voltage of the extracted core under RF, clock held
* ============================================================================
* transient.sp   the sensitivity bench's transient at the model's power
* ============================================================================

* The model bench or the run sets prf_dbm.
.include benches/core_fixture.inc
.include benches/rf_transient.inc

.end
