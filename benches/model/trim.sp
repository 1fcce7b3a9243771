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
* held phase at code zero
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "first $&vout" > weights.txt
let supply = v(vdd)
set high = "$&supply"

* One bit at a time, each sign, with the code sources altered in place, then
* code zero again, which must read as the first.
foreach bit 0 1 2 3 4 5 6 7
  alter vtm$bit dc = $high
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "+$bit $&vout" >> weights.txt
  alter vtm$bit dc = 0
end
alter vtsign dc = $high
foreach bit 0 1 2 3 4 5 6 7
  alter vtm$bit dc = $high
  op
  let vout = v(xchan.outp) - v(xchan.outn)
  echo "-$bit $&vout" >> weights.txt
  alter vtm$bit dc = 0
end
alter vtsign dc = 0
op
let vout = v(xchan.outp) - v(xchan.outn)
echo "zero $&vout" >> weights.txt
.endc

.end
