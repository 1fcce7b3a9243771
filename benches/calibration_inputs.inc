* ============================================================================
* calibration_inputs.inc   trim code sources from trim_code
* ============================================================================

.param trim_code=0
.param trim_mag={abs(trim_code)}

vtsign tsign 0 {vdd*(trim_code<0 ? 1 : 0)}
vtm0   tm0   0 {vdd*(floor(trim_mag/1)  - 2*floor(trim_mag/2))}
vtm1   tm1   0 {vdd*(floor(trim_mag/2)  - 2*floor(trim_mag/4))}
vtm2   tm2   0 {vdd*(floor(trim_mag/4)  - 2*floor(trim_mag/8))}
vtm3   tm3   0 {vdd*(floor(trim_mag/8)  - 2*floor(trim_mag/16))}
vtm4   tm4   0 {vdd*(floor(trim_mag/16) - 2*floor(trim_mag/32))}
vtm5   tm5   0 {vdd*(floor(trim_mag/32) - 2*floor(trim_mag/64))}
vtm6   tm6   0 {vdd*(floor(trim_mag/64) - 2*floor(trim_mag/128))}
vtm7   tm7   0 {vdd*(floor(trim_mag/128) - 2*floor(trim_mag/256))}

