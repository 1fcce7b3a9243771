detector video resistance at zero bias
* ============================================================================
* detector.sp   video resistance of the unexcited pair at V = 0
* ============================================================================

.include spice/bias.spice
.include spice/detector.spice
.include spice/match.spice

* supply and bias
vdd   vdd  0  {vdd}
xbias vbn vbp vcm vgb vsh vdd 0 bias

* RF port terminated, no drive
rsrc  rf   0  50
xmatch rf rfin 0 match
xdet  rfin vgb vsh vdet vref 0 detector

* bias loads seen in the channel
xlp1  dlp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1  dln1 vbn 0   0   sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlp1  dlp1 0   0.9
vln1  dln1 0   0.9

* drain sweep through the video outputs, one ammeter per branch
vsw   sw   0   0
vma   sw   vdet 0
vmb   sw   vref 0

.control
dc vsw -1m 1m 0.5m
let rva = (v(xdet.da)[4]-v(xdet.da)[0])/(i(vma)[4]-i(vma)[0])
let rvb = (v(xdet.db)[4]-v(xdet.db)[0])/(i(vmb)[4]-i(vmb)[0])
let rv_kohm = 1e-3*rva
if rvb > rva
  let rv_kohm = 1e-3*rvb
end
let vgb_v = v(vgb)[2]
print rv_kohm vgb_v

* both ends of the range at the same process and supply
option temp=27
dc vsw -1m 1m 0.5m
let rv_kohm_t27 = 1e-3*(v(xdet.da)[4]-v(xdet.da)[0])/(i(vma)[4]-i(vma)[0])
let vgb_v_t27 = v(vgb)[2]
print rv_kohm_t27 vgb_v_t27

option temp=70
dc vsw -1m 1m 0.5m
let rv_kohm_t70 = 1e-3*(v(xdet.da)[4]-v(xdet.da)[0])/(i(vma)[4]-i(vma)[0])
let vgb_v_t70 = v(vgb)[2]
print rv_kohm_t70 vgb_v_t70
.endc

.end
