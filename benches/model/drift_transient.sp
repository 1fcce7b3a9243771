detector sensitivity at -40, 27 and 85 C, 2.4 GHz
* ============================================================================
* drift_transient.sp   sensitivity bench's transient at three temperatures
* ============================================================================

* The drift bench sets prf_dbm.

* 6 us at 20 ps in place of the sensitivity bench's 10 us at 10 ps keeps the
* three passes near 7 minutes of CPU. Each figure reads 1 to 1.5 % low, but
* the errors against 27 C agree with that bench's within 0.02 dB (front-end
* notes, section 4.11). A 30 ps step saved no CPU. The drift bench supplies
* the models and cells ahead of this deck.
.control
set rf_temps = ( -40 27 85 )
set rf_step  = 20p
set rf_stop  = 6u
.endc

.include benches/core_fixture.inc
.include benches/rf_transient.inc

.end
