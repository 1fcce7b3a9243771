model block: input-referred weight of each trim bit, clock held
* ============================================================================
* trim.sp   held-phase output at each trim bit, both signs
* ============================================================================

* Nominal devices. The trim acts after the demodulating chopper, so a held
* phase reads it as the chopped channel does.

.include spice/channel.spice

vdd    vdd  0    {vdd}
vclk   clk0 0    0
rclk   clk0 clk  1k
rsrc   rf   0    50
xchan  vdd  0    rf clk vop von tsign tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vbp channel
.include benches/calibration_inputs.inc

.control
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "first $&vout" > weights.txt

foreach code 1 2 4 8 16 32 64 128 -1 -2 -4 -8 -16 -32 -64 -128 0
  alterparam trim_code = $code
  reset
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "$code $&vout" >> weights.txt
end
.endc

.end
