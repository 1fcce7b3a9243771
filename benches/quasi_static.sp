quasi-static detector law at 2.4 GHz and -40 dBm
* ============================================================================
* quasi_static.sp   small-signal detected voltage from AC and DC runs
* ============================================================================

.include benches/core_fixture.inc

.options reltol=1e-6 vntol=1e-10

.param prf_dbm=-40
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param coupling=0

* RF source of the sensitivity bench, as an AC source
vrf    src  0    dc 0 ac {vpk}
rsrc   src  rf   50

* ----------------------------------------------------------------------------
* detector device alone, driven along the gate-drain coupling
* ----------------------------------------------------------------------------
* The gate follows VGB of the bias above plus coupling times the drain
* voltage, so one DC sweep of vs gives the curvature along the coupling.
vs     qd   0    0
eg     qg   vgb  qd   0  {coupling}
xq1    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq2    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq3    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq4    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.control
* RF amplitudes at both drains and gates
ac lin 1 2.4g 2.4g
let ka = v(xcore.xdet.ga)/v(xcore.xdet.da)
let kb = v(xcore.xdet.gb)/v(xcore.xdet.db)
let ka_re = real(ka)
let ka_im = imag(ka)
let kb_re = real(kb)
let amp_a = mag(v(xcore.xdet.da))
let amp_b = mag(v(xcore.xdet.db))
let amp_a_mv = 1e3*amp_a
let amp_b_mv = 1e3*amp_b
let p_w = mag(v(src))^2/400
set ka_text = "$&ka_re"
set kb_text = "$&kb_re"
set amp_a_text = "$&amp_a"
set amp_b_text = "$&amp_b"
set p_text = "$&p_w"
echo "qs_drain_amplitude_mv = $&amp_a_mv"
echo "qs_coupling_re = $&ka_re"
echo "qs_coupling_im = $&ka_im"
echo "qs_twin_amplitude_mv = $&amp_b_mv"

* conductance along the drain alone, 1 mV steps
dc vs -2m 2m 1m
let id = -i(vs)
let g = (id[3] - id[1])/2e-3
set g_text = "$&g"

* curvature along each branch's coupling, the excited one extrapolated to a
* zero step from 1 and 2 mV
alterparam coupling = $ka_text
reset
dc vs -2m 2m 1m
let id = -i(vs)
let ca_fine = (id[3] - 2*id[2] + id[1])/1e-6
let ca_wide = (id[4] - 2*id[2] + id[0])/4e-6
let ca = ca_fine + (ca_fine - ca_wide)/3
let ratio = ca_wide/ca_fine
set ca_text = "$&ca"
echo "qs_curvature_step_ratio = $&ratio"

alterparam coupling = $kb_text
reset
dc vs -2m 2m 1m
let id = -i(vs)
let cb = (id[3] - 2*id[2] + id[1])/1e-6
set cb_text = "$&cb"

* zero-current condition, excited less twin
let shift_a = -0.25*$ca_text*$amp_a_text^2/$g_text
let shift_b = -0.25*$cb_text*$amp_b_text^2/$g_text
let shift_a_uv = 1e6*shift_a
let s_qs = (shift_b - shift_a)/$p_text
let rv = 1e-3/$g_text
echo "qs_rv_kohm = $&rv"
echo "qs_shift_uv = $&shift_a_uv"
echo "sensitivity_qs_v_per_w = $&s_qs"
.endc

.end
