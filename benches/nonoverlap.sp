nonoverlap clock generator with its chopper loads
* ============================================================================
* nonoverlap.sp   clock generator driving every chopper it serves
* ============================================================================

.include spice/nonoverlap.spice
.include spice/chopper_tg.spice
.include spice/chopper_fold.spice

.param period = 20u
.param duty   = 0.5
.param delay  = 5u
.param edge   = 2n

* supplies
vsup  vdd    0  {vdd}
vaux  vbench 0  {vdd}
vcm   vcm    0  0.4

* clock from the bench driver
vclk  clkin  0  pulse(0 {vdd} {delay} {edge} {edge} {duty*period-edge} {period})
xrclk clkin  clk   sky130_fd_pr__res_generic_po w=1 l=20

xgen  clk p1 p1b p2 p2b vdd 0 nonoverlap

* signal chopper, detector source and pair gates
xrsp  sinp   0    0 sky130_fd_pr__res_high_po w=0.35 l=290
xrsn  sinn   0    0 sky130_fd_pr__res_high_po w=0.35 l=290
xtgs  sinp sinn sgp sgn p1 p1b p2 p2b vdd 0 chopper_tg
xcsp  sgp    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcsn  sgn    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* feedback chopper, divider tap and pair gates
xrfp  fbp    vcm  0 sky130_fd_pr__res_high_po w=0.35 l=21.5
xrfn  fbn    vcm  0 sky130_fd_pr__res_high_po w=0.35 l=21.5
xtgf  fbp fbn fgp fgn p1 p1b p2 p2b vdd 0 chopper_tg
xcfp  fgp    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcfn  fgn    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* folding chopper, 4 uA a side into the cascode source resistors
xmref ref    ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref ref    0    0 sky130_fd_pr__res_high_po w=0.35 l=135
xmda  da     ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb  db     ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold da db sa sb p1 p2 0 chopper_fold
xrsa  sa     0    0 sky130_fd_pr__res_high_po w=0.35 l=40
xrsb  sb     0    0 sky130_fd_pr__res_high_po w=0.35 l=40

* top chopper gates
xtop1 vdd    p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2 vdd    p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop3 vdd    p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop4 vdd    p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1n {delay+4*period} 0 50n

.control
run

* phase edges
* The clock starts low, so P2 is high at the start and the k-th falling
* edge of P2 and the k-th rising edge of P1 belong to the k-th clock rise.
let half = 0.5*v(vdd)[0]
let gap  = 1
let k    = 1
let edges = vector(16)
while k <= 4
  let p1r = -1
  let p1f = -1
  let p2r = -1
  let p2f = -1
  meas tran p1r when v(p1)=$&half rise=$&k
  meas tran p1f when v(p1)=$&half fall=$&k
  meas tran p2r when v(p2)=$&half rise=$&k
  meas tran p2f when v(p2)=$&half fall=$&k
  if p1r < 0 | p1f < 0 | p2r < 0 | p2f < 0
    echo "error: phase edge $&k missing"
    quit 1
  end
  if p1r - p2f < gap
    let gap = p1r - p2f
  end
  if p2r - p1f < gap
    let gap = p2r - p1f
  end
  let edges[4*k-4] = p1r
  let edges[4*k-3] = p1f
  let edges[4*k-2] = p2r
  let edges[4*k-1] = p2f
  let k = k + 1
end

* duty over three whole periods
let window1 = edges[12] - edges[0]
let high1   = edges[1] - edges[0] + edges[5] - edges[4] + edges[9] - edges[8]
let window2 = edges[14] - edges[2]
let high2   = edges[7] - edges[2] + edges[11] - edges[6] + edges[15] - edges[10]
if window1 <= 0 | window2 <= 0 | high1 <= 0 | high2 <= 0
  echo "error: phase edges out of order"
  quit 1
end
let p1_duty_pct = 100*high1/window1
let p2_duty_pct = 100*high2/window2

* supply power over three whole periods
let from = edges[0]
let to   = edges[12]
let isup = -1
meas tran isup avg i(vsup) from=$&from to=$&to
let clock_power_uw = -1e6*isup*v(vdd)[0]

let nonoverlap_ns = 1e9*gap
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1_duty_pct = $&p1_duty_pct"
echo "p2_duty_pct = $&p2_duty_pct"
echo "clock_power_uw = $&clock_power_uw"
.endc

.end
