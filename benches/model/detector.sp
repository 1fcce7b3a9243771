model block: detector law, RF amplitude, video resistance and switched load
* ============================================================================
* detector.sp   quasi-static detector parameters of the extracted core
* ============================================================================

* Node names are those of the extracted core (xdet_da, vdet, gsp). The model
* bench supplies the models and cells ahead of this deck.

.include benches/core_fixture.inc

.options reltol=1e-6 vntol=1e-10

.param prf_dbm=-40
.param vpk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param coupling=0 iprobe=0 idiff=0 agate_p=0 agate_n=0

* The run sets law_span and law_step, the half range and step of the law's
* sweeps.
.csparam law_span={law_span}
.csparam law_step={law_step}

* RF source of the sensitivity bench, as an AC source
vrf    src  0    dc 0 ac {vpk}
rsrc   src  rf   50

* ----------------------------------------------------------------------------
* probes on the core's inner nodes
* ----------------------------------------------------------------------------
* A DC current drawn from VDET reads the video resistance behind it. The gate
* probes hold the input pair's gates at 0 V while every switch is open.
ivdet  xcore.vdet 0    dc {iprobe}
idiff  xcore.vdet xcore.vref dc {idiff}
igsp   0    xcore.gsp  dc 0 ac {agate_p}
igsn   0    xcore.gsn  dc 0 ac {agate_n}
rgsp   xcore.gsp  0    1g
rgsn   xcore.gsn  0    1g
rgfp   xcore.gfp  0    1g
rgfn   xcore.gfn  0    1g

* ----------------------------------------------------------------------------
* detector device alone, driven along the gate-drain coupling
* ----------------------------------------------------------------------------
* The gate follows VGB plus coupling times the drain voltage, so one DC sweep
* gives the current along the coupling.
vs     qd   0    0
eg     qg   vgb  qd   0  {coupling}
xq1    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq2    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq3    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xq4    qd   qg   0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* ----------------------------------------------------------------------------
* video network behind the excited drain
* ----------------------------------------------------------------------------
* A copy of what the excited drain drives at DC: its isolation resistor, the
* video shunt at the bias block's VSH, the twin's isolation resistor and the
* twin. Sweeping the drain end gives the current it draws and the voltage
* across the shunt, which is VDET - VREF.
vn     nx   0    0
xnra   nx   nd   0    sky130_fd_pr__res_high_po_0p35 l=19
xnsh   nd   vsh  nr   0  sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnrb   nr   nb   0    sky130_fd_pr__res_high_po_0p35 l=19
xnb1   nb   vgb  0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xnb2   nb   vgb  0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xnb3   nb   vgb  0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xnb4   nb   vgb  0    0  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.control
let law_low = -law_span

* RF amplitude at both drains and the gate-drain coupling
ac lin 1 2.4g 2.4g
let ka = v(xcore.xdet_ga)/v(xcore.xdet_da)
let kb = v(xcore.xdet_gb)/v(xcore.xdet_db)
let ka_re = real(ka)
let kb_re = real(kb)
let amp_a = mag(v(xcore.xdet_da))
let amp_b = mag(v(xcore.xdet_db))
let p_w = mag(v(src))^2/400
set ka_text = "$&ka_re"
set kb_text = "$&kb_re"
echo "amplitude_a_v = $&amp_a" > detector.txt
echo "amplitude_b_v = $&amp_b" >> detector.txt
echo "power_w = $&p_w" >> detector.txt
echo "coupling_a = $&ka_re" >> detector.txt
echo "coupling_b = $&kb_re" >> detector.txt

* drain conductance, 1 mV steps
dc vs -2m 2m 1m
let id = -i(vs)
let g = (id[3] - id[1])/2e-3
echo "conductance_s = $&g" >> detector.txt

* current along each branch's coupling
alterparam coupling = $ka_text
reset
dc vs $&law_low $&law_span $&law_step
let id_a = -i(vs)
wrdata law_a.dat id_a

alterparam coupling = $kb_text
reset
dc vs $&law_low $&law_span $&law_step
let id_b = -i(vs)
wrdata law_b.dat id_b

* video network, same steps as the law
dc vn $&law_low $&law_span $&law_step
let i_net = -i(vn)
let v_shunt = v(nd) - v(nr)
wrdata network.dat i_net v_shunt
let vsh_v = v(vsh)[0]
echo "vsh_v = $&vsh_v" >> detector.txt

* video resistance and isolation resistor of the excited branch
alterparam coupling = 0
alterparam iprobe = 1n
reset
op
let r_total = v(xcore.vdet)/(-1n)
let r_video = v(xcore.xdet_da)/(-1n)
echo "probe_total_ohm = $&r_total" >> detector.txt
echo "probe_video_ohm = $&r_video" >> detector.txt

* differential source resistance at VREF - VDET
alterparam iprobe = 0
alterparam idiff = 1n
reset
op
let r_diff = (v(xcore.vref) - v(xcore.vdet))/1n
echo "source_diff_ohm = $&r_diff" >> detector.txt
alterparam idiff = 0

* switched capacitance of each signal-pair gate, every switch open
alterparam iprobe = 0
alterparam phase1 = 0
alterparam agate_p = 1
reset
ac lin 1 10k 10k
let c_p = imag(1/v(xcore.gsp))/(2*pi*10e3)
echo "gate_p_f = $&c_p" >> detector.txt
alterparam agate_p = 0
alterparam agate_n = 1
reset
ac lin 1 10k 10k
let c_n = imag(1/v(xcore.gsn))/(2*pi*10e3)
echo "gate_n_f = $&c_n" >> detector.txt
.endc

.end
