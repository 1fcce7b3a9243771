* ============================================================================
* clocked_channel.inc   whole channel, 50 kHz clock, RF port terminated
* ============================================================================

* The including deck sets duty, the clock's high time in percent.
.param thigh={20u*duty/100 - 2n}

vdd    vdd  0    {vdd}
vclk   clk0 0    pulse(0 {vdd} 0 2n 2n {thigh} 20u)
rclk   clk0 clk  1k
rsrc   rf   0    50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc
