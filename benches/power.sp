supply power of the whole IP with its calibration idle
* ============================================================================
* power.sp   channel and sensor, chopper running, no RF, five periods
* ============================================================================

.param duty=50
.param thigh={20u*duty/100 - 2n}
.include benches/channel_cells.inc
.include spice/cal_sensor.spice
.include spice/sutchoprfdet.spice

vdd    vdd  0    {vdd}
vclk   clk0 0    pulse(0 {vdd} 0 2n 2n {thigh} 20u)
rclk   clk0 clk  1k
rsrc   rf   0    50
xip    vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 sen srst sint sswap dec sutchoprfdet
.include benches/calibration_inputs.inc

* sensor idle, as after CAL_DONE
vsen   sen   0 0
vsrst  srst  0 0
vsint  sint  0 0
vsswap sswap 0 0

.save i(vdd) v(vdd)

.control
tran 20n 120u 0 50n
let p = -v(vdd)*i(vdd)
meas tran p_avg avg p from=20u to=120u
let power_uw = 1e6*p_avg
print power_uw
.endc

.end
