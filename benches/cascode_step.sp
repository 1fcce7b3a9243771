offset from a threshold step on one NMOS cascode
* ============================================================================
* cascode_step.sp   whole channel, one cascode's threshold 1 mV up
* ============================================================================

* Both NMOS cascodes share their gate net, so no source can step one of them
* without a change to the amplifier's netlist. The step is made on the
* instance's own delvto instead, which the kit's model already carries for
* its corner and mismatch shifts, and the netlist runs as it is signed off.
* The offset of each run is read as in the offset bench.

.param duty=50
.include benches/channel_cells.inc
.include benches/clocked_channel.inc

.save v(xchan.outp) v(xchan.outn)

.control

* unstepped
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata unstepped.dat vout

* one cascode stepped
let delvto_before = @m.xchan.xamp.xmna.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xchan.xamp.xmna.msky130_fd_pr__nfet_01v8[delvto] = delvto_before + 1m
let step_mv = 1000*(@m.xchan.xamp.xmna.msky130_fd_pr__nfet_01v8[delvto] - delvto_before)
print step_mv > step.txt
tran 20n 70u 0 50n
let vout = v(xchan.outp) - v(xchan.outn)
wrdata stepped.dat vout

.endc

.end
