detector sensitivity at 2.4 GHz and -40 dBm
* ============================================================================
* sensitivity.sp   VREF - VDET with RF on, less RF off, clock held
* ============================================================================

.include benches/channel_cells.inc

* open-circuit amplitude for the available power
.param prf_dbm=-40
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

vdd    vdd  0    {vdd}
vclk   clk0 0    {vdd}
rclk   clk0 clk  1k
vrf    src  0    dc 0 sin(0 {vpk} 2.4g)
rsrc   src  rf   50
xchan  vdd  0    rf clk vop von channel

.save v(xchan.xcore.vref) v(xchan.xcore.vdet)

.control
* RF off: the operating point; RF on: a transient started from it, so that
* incomplete settling reads low
op
let v_off = v(xchan.xcore.vref) - v(xchan.xcore.vdet)
set v_off_text = "$&v_off"
tran 20p 3u 0 20p
let vd = v(xchan.xcore.vref) - v(xchan.xcore.vdet)
meas tran v_on avg vd from=2.5u to=3u
echo "v_on = $&v_on" > detected.txt
echo "v_off = $v_off_text" >> detected.txt
.endc

.end
