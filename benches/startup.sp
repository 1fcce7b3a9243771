bias start-up under four supply ramps
* ============================================================================
* startup.sp   bias start-up under four supply ramps
* ============================================================================

.include spice/bias.spice
.include spice/detector.spice

* ----------------------------------------------------------------------------
* ramp 1, 1 us from 0 V
* ----------------------------------------------------------------------------

vsup1  sup1  0     pwl(0 0 10u 0 11u {vdd})
rsup1  sup1  vdd1  10
xb1    vbn1 vbp1 vcm1 vgb1 vsh1 vdd1 0 bias

* tails and sinks
xtp1a  0     vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1b  0     vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn1a  vdd1  vbn1 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn1b  vdd1  vbn1 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback pair gates on vcm, detector pair on vgb
xfp1a  0     vcm1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xfp1b  0     vcm1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdet1  0     vgb1 vsh1 vdet1 vref1 0 detector

* reference read-out, drain held at half the supply
xrd1   rd1   vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrd1   rd1   hv1   0
ehv1   hv1   0     vdd1 0 0.5

* ----------------------------------------------------------------------------
* ramp 2, 100 us from 0 V
* ----------------------------------------------------------------------------

vsup2  sup2  0     pwl(0 0 10u 0 110u {vdd})
rsup2  sup2  vdd2  10
xb2    vbn2 vbp2 vcm2 vgb2 vsh2 vdd2 0 bias

* tails and sinks
xtp2a  0     vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp2b  0     vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn2a  vdd2  vbn2 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn2b  vdd2  vbn2 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback pair gates on vcm, detector pair on vgb
xfp2a  0     vcm2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xfp2b  0     vcm2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdet2  0     vgb2 vsh2 vdet2 vref2 0 detector

* reference read-out, drain held at half the supply
xrd2   rd2   vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrd2   rd2   hv2   0
ehv2   hv2   0     vdd2 0 0.5

* ----------------------------------------------------------------------------
* ramp 3, 1 ms from 0 V
* ----------------------------------------------------------------------------

vsup3  sup3  0     pwl(0 0 10u 0 1010u {vdd})
rsup3  sup3  vdd3  10
xb3    vbn3 vbp3 vcm3 vgb3 vsh3 vdd3 0 bias

* tails and sinks
xtp3a  0     vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp3b  0     vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn3a  vdd3  vbn3 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn3b  vdd3  vbn3 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback pair gates on vcm, detector pair on vgb
xfp3a  0     vcm3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xfp3b  0     vcm3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdet3  0     vgb3 vsh3 vdet3 vref3 0 detector

* reference read-out, drain held at half the supply
xrd3   rd3   vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrd3   rd3   hv3   0
ehv3   hv3   0     vdd3 0 0.5

* ----------------------------------------------------------------------------
* ramp 4, 1 ms from 0.6 V
* ----------------------------------------------------------------------------

vsup4  sup4  0     pwl(0 0.6 10u 0.6 1010u {vdd})
rsup4  sup4  vdd4  10
xb4    vbn4 vbp4 vcm4 vgb4 vsh4 vdd4 0 bias

* tails and sinks
xtp4a  0     vbp4 vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp4b  0     vbp4 vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn4a  vdd4  vbn4 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn4b  vdd4  vbn4 0     0     sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback pair gates on vcm, detector pair on vgb
xfp4a  0     vcm4 vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xfp4b  0     vcm4 vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt w=100 l=3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdet4  0     vgb4 vsh4 vdet4 vref4 0 detector

* reference read-out, drain held at half the supply
xrd4   rd4   vbp4 vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrd4   rd4   hv4   0
ehv4   hv4   0     vdd4 0 0.5

* Ramp 4 starts from the dead state: vbp at the supply, the NMOS gates at 0 V.
.ic v(vdd4)=0.6 v(vbp4)=0.6 v(xb4.n1)=0 v(vbn4)=0 v(vcm4)=0 v(vgb4)=0
.ic v(xb4.pt)=0.6 v(xb4.ng)=0 v(vsh4)=0

.tran 0.1u 1070u 0 2u uic

* each reading is taken 50 us after its ramp ends
.control
run
meas tran iref1 find i(vrd1) at=61u
meas tran iref2 find i(vrd2) at=160u
meas tran iref3 find i(vrd3) at=1060u
meas tran iref4 find i(vrd4) at=1060u
let bias_ua = 1e6*iref1
if iref2 < iref1
  let bias_ua = 1e6*iref2
end
if 1e6*iref3 < bias_ua
  let bias_ua = 1e6*iref3
end
if 1e6*iref4 < bias_ua
  let bias_ua = 1e6*iref4
end

* video shunt gate, lowest of the four
meas tran vsh1 find v(vsh1) at=61u
meas tran vsh2 find v(vsh2) at=160u
meas tran vsh3 find v(vsh3) at=1060u
meas tran vsh4 find v(vsh4) at=1060u
let shunt_gate_mv = 1e3*vsh1
if 1e3*vsh2 < shunt_gate_mv
  let shunt_gate_mv = 1e3*vsh2
end
if 1e3*vsh3 < shunt_gate_mv
  let shunt_gate_mv = 1e3*vsh3
end
if 1e3*vsh4 < shunt_gate_mv
  let shunt_gate_mv = 1e3*vsh4
end
print bias_ua shunt_gate_mv
.endc

.end
