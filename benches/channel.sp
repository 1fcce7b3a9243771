whole channel responsivity at 2.4 GHz and -30 dBm, chopper running
* ============================================================================
* channel.sp   OUTP - OUTN with RF on, less RF off, across a chopper edge
* ============================================================================

.include benches/channel_cells.inc

.param prf_dbm=-30
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param rfon=0

* The clock starts in the straight phase and falls at 4 us, so the 3 to 5 us
* window spans one chopper transition.
vdd    vdd  0    {vdd}
vclk   clk0 0    pulse({vdd} 0 4u 2n 2n {10u-2n} 20u)
rclk   clk0 clk  1k
vrf    src  0    dc 0 sin(0 {rfon*vpk} 2.4g)
rsrc   src  rf   50
xchan  vdd  0    rf clk vop von channel

.save v(xchan.outp) v(xchan.outn)

.control
* RF off, then RF on, both from the RF-off operating point, so that
* incomplete settling reads low
tran 1n 5u 0 1n
let vout = v(xchan.outp) - v(xchan.outn)
meas tran v_off avg vout from=3u to=5u
set v_off_text = "$&v_off"

alterparam rfon=1
reset
tran 20p 5u 0 20p
let vout = v(xchan.outp) - v(xchan.outn)
meas tran v_on avg vout from=3u to=5u
echo "v_on = $&v_on" > detected.txt
echo "v_off = $v_off_text" >> detected.txt
.endc

.end
