* ============================================================================
* sutchoprfdet.spice   channel with its calibration sensor
* ============================================================================

* The sensor reads the filtered outputs, whose chopper ripple is about 30
* times smaller than at OUTP and OUTN while their mean over whole periods is
* the same. cal_logic drives the code and the sensor's controls.
.subckt sutchoprfdet vdd vss rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 sen srst sint sswap dec

xchan  vdd   vss   rf   clk  vop  von  tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
xsense vop   von   clk  sen  srst sint sswap dec vbp vdd vss       cal_sensor

.ends sutchoprfdet
