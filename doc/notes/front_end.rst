=======================================
Front end: match, detector and bias
=======================================

1. Design
=========

The RF input passes an L-section match (shunt MIM capacitor at the 50 ohm
side, 10.25 nH coil of Q 15 in series) into the excited detector branch. Each
detector branch holds a 2.9 pF DC block, a 29 ohm res_generic_po attenuator and
four nfet_01v8_lvt units of W = 100 um, L = 0.15 um, with a 3 pF gate coupling
capacitor and a 1.2 MOhm gate resistor to VGB. The device gives only 0.39 pF
of RF capacitance (about 1 fF/um), so a 0.17 pF MIM pad from the drain to VSS
brings Cd to 0.55 pF and keeps the network Q near 3. The video node leaves
through 20 kOhm to a 0.5 pF capacitor. The twin branch is identical and its
DC block goes to VSS. A video shunt (nfet_01v8_lvt, W = 7.5 um, L = 3 um)
sits between VDET and VREF, behind the isolation resistors, and divides the
detected voltage more when cold (sections 4.10 and 4.12).

The bias block is a beta multiplier with an nfet_01v8 pair of ratio 1:8 in
weak inversion and a 67 kOhm res_high_po. Its PMOS mirror units
(pfet_01v8 W = 2 um, L = 4 um) carry the reference current, so VBP and VBN
follow the unit definition of the other blocks directly. VCM is the reference current
through 403 kOhm of res_high_po, with a small nfet_01v8 diode in parallel
that clips the PTAT rise at the fast corner. VGB is the gate-source voltage
of a diode-connected replica of four detector units fed with about 1/2 of the
reference current through two series mirror units. The replica sits at the
detector's current density but is saturated, while the detector works at
Vds = 0, so the ratio was set by simulation. The start-up pulls VBP low
while VBN is low, and its pull-up PMOS has its gate on VBN so that it draws
tens of nA once the core runs. VSH, the shunt's gate, is the gate-source
voltage of a replica of sixteen shunt units fed with a threshold-referenced
loop current less a PTAT share of about a quarter (section 4.12).

2. Ports
========

The ports of the three blocks are listed below.

======== ================== ===========================================
Block    Port               Function
======== ================== ===========================================
match    rf, rfin, vss      50 ohm input, detector input, ground
detector rfin               RF from the match
detector vgb                gate bias from the bias block
detector vdet, vref         excited and twin video outputs
bias     vbp                PMOS gate bias, 1.0 uA into W = 2 um L = 4 um
bias     vbn                NMOS gate bias, 1.0 uA into W = 2 um L = 4 um
bias     vcm                0.40 V reference, gate load only
bias     vgb                detector gate bias
bias     vsh                video shunt gate, 0.34 V at tt and 27 C
detector vsh                video shunt gate from the bias block
======== ================== ===========================================

3. Results
==========

The figures below come from the schematic. The locked figures are from
`signoff sim` (benches detector, s11 and startup). Sensitivity, Cd and the
operating points are from plain ngspice runs in a scratch folder with the
signoff header and .spiceinit. The sensitivity runs put 2 pF on each video
output in place of the chopper and pair gates, ran 5 us at 20 ps steps from
the RF-off operating point at reltol=1e-4, and averaged the last 0.5 us.
Those tolerances leave the detected voltage dependent on the step, by 1.5%
for one halving at -30 dBm and by more than 10% at -40 dBm, in either
direction, so the sensitivity rows of the table are neither converged nor
bounds. Section 4.8 gives the converged figures of the present benches.

The table below is from the first cut, whose replica was fed with 1/5 of the
reference current. Section 4.9 gives the RV of the replica that is now used.

==================================== ========== ========== ==========
Figure                               tt 27 C    ss 1.62 V  ff 1.98 V
                                                0 C        70 C
==================================== ========== ========== ==========
RV at 0 C (kOhm), row limit 1000     303        343        259
RV at 27 C (kOhm)                    269        306        228
RV at 70 C (kOhm)                    229        264        191
worst S11, 2.400 to 2.4835 GHz (dB)  -22.3      -14.8      -14.8
start-up, smallest reference (uA)    1.00       0.81       1.32
sensitivity at -40 dBm, 20 ps (V/W)  2,230      1,810      2,430
sensitivity at -40 dBm, 5 ps (V/W)   2,790
sensitivity at -30 dBm, 20 ps (V/W)  2,490
reference current (uA)               1.01       0.81       1.32
bias block supply current (uA)       4.3        3.4        5.7
VCM (V)                              0.403      0.362      0.436
VGB (V)                              0.258      0.335      0.161
Cd, device and pad (pF)              0.56       0.62       0.51
RF input resistance at rfin (ohm)    31.0       34.6       28.5
==================================== ========== ========== ==========

At tt and 27 C the detected voltage VREF - VDET of those runs was 0.223 mV
at -40 dBm and 2.49 mV at -30 dBm available power.

4. Design notes
===============

4.1 Transient tolerances
------------------------

The first RF transient at tt (-40 dBm, ngspice defaults) read 1.45 mV, 2.6
times the value found later. Default reltol lets the averaged detected voltage
drift. With reltol=1e-4, vntol=1e-8 and abstol=1e-15 the same deck reads
0.56 mV and follows the square law within 3% over 6 dB.

4.2 Compatibility mode
----------------------

Plain ngspice runs without `set ngbehavior=hsa` gave VGB 10 mV lower and RV
about 10% off against the same netlist under signoff. Scratch runs now copy
the .spiceinit that signoff writes.

4.3 Narrow start-up pull-up
---------------------------

A pfet_01v8 of W = 0.42 um, L = 20 um stops the operating point at ss with a
fatal BSIM4 parameter check (Pclm negative). The pull-up is W = 0.5 um.

4.4 RF capacitance and network Q
--------------------------------

With no pad the 400 um device gave 0.39 pF, a sensitivity of 5,600 V/W at
-40 dBm and a network Q of 4.3, both above their targets, because the kit's
device capacitance is half of the first-cut estimate. The 0.17 pF pad brings
Cd to 0.55 pF.

4.5 Match centring
------------------

The first match, centred at 2.44 GHz at tt, gave -11.9 dB at the fast corner.
At ff and 70 C the device capacitance falls by about 10% and the MIM
capacitors by 12%, which moves the resonance up by 4%. The coil and shunt
capacitor were then chosen for the best worst case over the three corners,
which leaves tt off centre at -22 dB.

4.6 Fixed gate bias
-------------------

Early S11 runs held VGB at 0.29 V at every corner. At ff and 70 C the
device was then strongly on and its channel loss hid the resonance shift.
Every bench now takes VGB from the bias block.

4.7 VCM over temperature
------------------------

The resistor drop alone is PTAT and reached 0.467 V at the fast corner. The
parallel diode brings it to 0.436 V and leaves the slow corner at 0.362 V.

4.8 Convergence of the RF transients
------------------------------------

The detected voltage is a second-order average of a few hundred microvolts
under a carrier of millivolts, and at the configuration's reltol=1e-4 the
Newton tolerance leaves an error that grows with the number of time steps.
The sensitivity, quasi_static and channel benches therefore carry their own
`.options reltol=1e-6 vntol=1e-10` after the signoff header. The `option`
listing of a deck built that way (scratch run optcheck) shows reltol 1e-06,
vntol 1e-10 and the header's abstol 1e-15, so the deck's line takes effect.

At these tolerances the truncation check picks a mean step of 4.2 ps under a
20 ps limit and costs 121 s of CPU per microsecond of the sensitivity
fixture. A large trtol holds the step at its limit instead. The runs below
are from the sensitivity fixture at tt and -40 dBm on the schematic as it
stood before the MIM capacitors were split and the match re-centred (0.17 pF
drain pads, 10.25 nH coil). Each figure is the mean of VREF - VDET.

=================== ======================== ========== ========= ===========
Run                 Step                     Window     VREF -    CPU of the
                                             (us)       VDET (uV) transient
=================== ======================== ========== ========= ===========
sens_long           truncation check, 4.2 ps 1.5 to 2   264.48    968 s, 8 us
sens_tr20           20 ps, trtol=1000        1.5 to 2   261.17    37 s, 2 us
sens_tr10           10 ps, trtol=1000        1.5 to 2   263.80    79 s, 2 us
sensitivity         10 ps, trtol=1000        9.5 to 10  281.23    375 s, 10 us
sens_h5             5 ps, trtol=1000         9.5 to 10  282.17    723 s, 10 us
=================== ======================== ========== ========= ===========

Halving the bench's 10 ps step moves its figure by 0.33%, and 20 to 10 ps
moved the window by 1.0%. The bench keeps 10 ps, which reads about 0.3% low.
That is now the long form of the bench, and CI runs the short form of
section 4.12.

The detected voltage settles in two stages. The video node takes about
0.5 us, and a tail of 4.4 us follows because the excited gate first follows
the drain's shift through the 3 pF coupling and returns to VGB through the
1.2 MOhm gate resistor. In sens_h5 the gate sat 60 uV below VGB at 4.5 to 5 us
and 12.8 uV below it at 9.5 to 10 us. An exponential fitted to the window
means of sens_long from 4.5 to 8 us settles at 284.1 uV. The bench therefore
runs 10 us from the RF-off operating point, reads the last 0.5 us, and prints
sensitivity_unsettled_pct, the rest of a geometric tail through its last
three 0.5 us windows.

The quasi-static law (bench quasi_static, now the model's detector deck) takes the RF amplitudes at the
excited drain and gate from an AC run of the same fixture, and the DC
conductance and the curvature of the four detector units along the coupling
from DC sweeps in 1 and 2 mV steps, extrapolated to a zero step. The table
below compares it at tt with the sensitivity bench on three netlists: the
schematic of the runs above, and the extracted core (split MIM capacitors,
0.03 pF drain pads, 9.35 nH coil) with its fingers merged first into one
device a connection and then into units of the schematic's size, which the
rows now use (layout notes, section 5).

================================== ============ ============ ============
Figure at tt, -40 dBm              earlier      extracted,   extracted,
                                   schematic    one device   units
================================== ============ ============ ============
RF amplitude at the drain (mV)     8.105        7.391        7.650
gate coupling k                    0.942        0.931        0.931
RF amplitude at the twin (mV)      0.00000002   0.080        0.083
RV (kOhm)                          110.7        110.7        110.7
quasi-static sensitivity (V/W)     2,913        2,347        2,513
bench, 9.5 to 10 us (V/W)          2,812        2,295        2,427
bench's unsettled share (%)        0.75         0.81         0.84
bench with its tail added (V/W)    2,833        2,313        2,447
================================== ============ ============ ============

The schematic's 2,913 V/W is the 2,918 V/W of its run less the 0.17% of the
zero-step extrapolation, which the deck gained afterwards. The settled
transient lies 2.8%, 1.4% and 2.6% below the quasi-static law, inside the 3%
that the check allows. The last column's bench figure is from the sign-off
run of the configuration (`make signoff`). The law holds for small signals
only: the zero-current condition solved on a DC grid of the device (scratch
run grid, 0.5 mV steps around VGB) reads 1.3% below it at 8.1 mV of drain
amplitude, and the 10 ps step reads 0.3% low. These account for most of
each difference. The twin's RF, which the extracted coupling raises to 1%
of the excited amplitude, moves the figure by 0.01%.

The channel bench runs the whole channel at -30 dBm with the clock running.
At reltol=1e-4 halving its step moved the detected voltage and the output by
1.6% and 1.4% (runs chan_c20 and chan_c10, 3 us, on the schematic before the
MIM split, 150 s and 263 s of CPU), so it takes the same tolerances and a
10 ps step. On the extracted core merged into one device a connection it
read 62.58 mV at tt in the 3 to 5 us window against 0.08 mV with the RF off,
or 62,507 V/W, in 514 s of CPU, and 62.72 mV at 5 ps (run chan_h5, 1,093 s),
0.22% more.

The closed loop (1.1 to 1.8 us) follows the detector and its gate tail, so
the 3 to 5 us window is not settled. One run of 16 us at tt (chan_long2,
extracted core merged into one device a connection, 10 ps, 1,800 s of CPU)
read 71.47 mV in the 13 to 15 us
window, which spans the second chopper edge, still rising by 0.13 mV per
microsecond ahead of that edge. With that tail added the settled window
reads about 71.8 mV, so the channel figure is the responsivity at 5 us from
the RF-off operating point and holds 87% of the settled value. Settling to
1% takes about 13 us of RF, which does not fit the bench's 15 minutes.

The table below gives both benches at each corner on the extracted core in
units of the schematic's size, from the sign-off run of the configuration
(`make signoff`, eight runs at a time on 8 cores), with the CPU time of the
RF-on transient, which is most of each run.

===================================== ========== ========== ==========
Figure                                tt         slow       fast
===================================== ========== ========== ==========
sensitivity at -40 dBm, 10 us (V/W)   2,427      2,262      2,409
sensitivity, unsettled share (%)      0.84       1.62       0.34
sensitivity, CPU (s)                  458        460        429
responsivity at -30 dBm, 5 us (V/W)   66,031     55,261     69,987
channel, CPU (s)                      585        585        593
===================================== ========== ========== ==========

The slow corner's larger RV leaves 1.6% of its sensitivity unsettled at
10 us, which the row's margin covers many times over. The bench's transient
is now one include (benches/rf_transient.inc) shared with the model, and its
post-processing takes the unsettled share from the model's tail estimate
(measure.settled), which gives 0.89, 1.61 and 0.33 % for the same figures
(`signoff sim`, extracted core). The settled share of
the channel figure was measured on the first merge only, and the two merges
differ by 6% in the figure itself.

4.9 Lower video resistance
--------------------------

The first offset runs of the whole channel (30 samples at tt, 109 uV at
3 sigma) raised the question whether the input chopper's charge, drawn through
RV, set the residual offset. The replica current was raised from 1/5 to 1/2 of
the reference, which halved RV (detector bench: 124, 140 and 107 kOhm at 0 C
at tt, slow and fast). The offset did not move, so charge through RV was not
the cause, but the lower RV was kept because it also lowers the detector's
noise and the input chopper's switched-capacitor loss.

4.10 Temperature compensation
-----------------------------

This section records the first compensation, its mechanism and its sizes.
Section 4.13 gives the bias and shunt that replaced them so that the drift
holds over mismatch.

The detected voltage of the zero-bias device goes as c / g, which is about
1 / (n VT), so the uncompensated detector read +1.4 dB at -40 C and -1.1 dB
at 85 C against 27 C (drift bench on the extracted core before the change,
-40 dBm, tt; slow and fast within 0.06 dB of it). The gain of the amplifier
is locked, and shaping the device's own inversion level would pull RV into
the match (design review, finding 27), so the compensation acts on the video
side. A subthreshold nfet_01v8_lvt between VDET and VREF forms a divider
with the two branches' RV + Riso. Its conductance is I / VT of its forward
current, and that current is set to fall steeply as the die warms, so the
divider takes 0.58 of the detected voltage at -40 C, 0.77 at 27 C and 0.93
at 85 C (drift bench, tt). It carries no DC, because VDET and VREF both sit
at 0 V, and it adds no RF element, so RV and S11 are those of the
uncompensated core. The shunt's thermal noise is part of the differential
source resistance at VREF - VDET, which falls from about 261 kOhm
(2 (RV + Riso)) to 202 kOhm at tt and 27 C (model bench), so the detector's
noise at the amplifier input falls too.

The gate bias is built in the bias block as follows.

========= ======================================== ===================================
Device    Size                                     Reason
========= ======================================== ===================================
xmta      nfet_01v8 W = 80 um, L = 0.5 um          weak inversion, so its Vgs is CTAT
xrt       res_high_po W = 1 um, L = 1200 um        390 kOhm, Vgs / R is 1.3 uA at 27 C
xmtb      nfet_01v8 W = 4 um, L = 1 um             cascode that closes the loop
xmtd/m/o  pfet_01v8_lvt W = 8 um, L = 2 um         lvt for headroom at 1.62 V
xmts      pfet_01v8 W = 0.5 um, L = 20 um          always-on start-up, 0.6 uA
xmtk      nfet_01v8 W = 1.75 um, L = 4 um on VBN   PTAT share, 0.88 uA at 27 C
xmsr      nfet_01v8_lvt W = 28 um, L = 1 um        diode replica of the shunt, 28:2.5
xcs       MIM 20 x 20 um                           holds VSH against the shunt's gate
========= ======================================== ===================================

The loop current falls by about 0.3 %/K. The PTAT share from VBN is
subtracted before the replica, so the difference would reach zero near
120 C and the shunt's conductance falls faster than the loop current when
hot. The replica's Vgs then sets VSH: 442, 362 and 260 mV at -40, 27 and
85 C at tt. The start-up bench reads VSH at the end of each of its four
supply ramps (row startup_shunt, at least 150 mV, 0 V with the loop off).
The blocks add 4.3 uA, and the power bench reads 93.5 uW at tt against
85.7 uW before.

The drift rows take the model's law with the video network (model notes)
from block runs at each temperature. Each temperature is its own run with
the header's .temp changed, so no figure rests on `option temp=` in .control.
The results of `signoff sim signoff/sutchoprfdet.toml drift --corner
tt,slow,fast` on the extracted core are below, as the error of a reading
against 27 C in dB.

================== ======= ======= ======= ======= ======= ==========
Corner, power      -40 C   0 C     70 C    85 C    worst   S27 (V/W)
================== ======= ======= ======= ======= ======= ==========
tt, -40 dBm        +0.14   +0.08   -0.17   -0.25   0.25    1,912
tt, -25 dBm        -0.13   -0.01   -0.08   -0.13   0.13
slow, -40 dBm      +0.27   +0.13   -0.23   -0.32   0.32    1,570
slow, -25 dBm      +0.05   +0.06   -0.16   -0.23   0.23
fast, -40 dBm      +0.01   +0.03   -0.11   -0.18   0.18    2,268
fast, -25 dBm      -0.30   -0.07   +0.01   -0.02   0.30
================== ======= ======= ======= ======= ======= ==========

The limit of 0.5 dB is met at every corner with 0.18 dB to spare. The aim of
0.25 dB is reached at tt only; slow (0.32 dB, hot, -40 dBm) and fast
(0.30 dB, cold, -25 dBm) miss it. Two effects set the spread between the
powers. The device itself compresses earlier when cold, so its drift at
-25 dBm is about 0.2 dB smaller at -40 C than at -40 dBm. Both VDET and VREF
also move negative under RF (about half the detected voltage), which raises
the shunt's Vgs and its conductance with the signal, most when cold (about
0.06 dB at -25 dBm and -40 C at tt). The shunt's width balances the two
powers at tt. The corners differ in the cold end mainly through the device
law and in the hot end through the PTAT share.

RV of the unexcited device is 154, 172 and 134 kOhm at -40 C (tt, slow,
fast), under the 1 MOhm of its row, and the worst S11 from -40 to 85 C is
-14.3 dB (slow at 85 C and fast at -40 C), both from `signoff sim
signoff/sutchoprfdet.toml s11 detector --corner tt,slow,fast --at
temp=-40,27,85` on the extracted core.

Attempts that failed, with their cause and fix:

* A poly resistor in the video path with RV shaping bowed the drift by at
  least 0.3 dB over the range and raised RV to 650 kOhm. Dropped.
* The PTAT current less an exponential of the threshold difference between
  L = 0.15 um and L = 1 um lvt devices (64, 85 and 103 mV at ff, tt and ss)
  made VSH collapse at ff. The corner spread of that difference ruled it out.
* The first loop mirror in regular pfet_01v8 left the cascode xmtb in triode
  at 1.62 V. The mirror is lvt.
* xmta in strong inversion gave a Vgs that rose with temperature. It is now
  W = 80 um, L = 0.5 um in weak inversion.
* A regular-Vt shunt and replica gave the wrong shape over temperature. Both
  are lvt.
* A shunt on the RF side could not meet S11 and power, and a shaping of the
  gate coupling was too sensitive to the process. Both dropped.
* With a shunt of W = 3 um the drift bench read 0.09, 0.17 and 0.19 dB at
  -40 dBm but 0.32, 0.14 and 0.50 dB at -25 dBm (tt, slow, fast), the fast
  corner at -40 C on the limit. The narrower shunt of 2.5 um trades the cold
  end against the hot end and gives the table above.



4.11 Drift transient
--------------------

The drift_transient bench runs the sensitivity bench's fixture and transient
at -40, 27 and 85 C in one deck, with `option temp` ahead of each pass, and
prints each sensitivity with its tail added (measure.settled) and its error
10 log10(S(T) / S(27 C)) in dB. Three transients of the sensitivity bench
(10 us at 10 ps, 458 s of CPU at tt in the table of section 4.8) would take
about 23 minutes, so the bench runs 6 us at 20 ps and reads its three 0.5 us
windows at the end.

The table below compares the short transients with the sensitivity bench
at the same temperature, its tail added the same way. Every run is on the
extracted core at tt and -40 dBm. The reference is
`signoff sim signoff/sutchoprfdet.toml sensitivity --corner tt`, and the same
with `--at temp=-40,85`. The runs drift_s20p and drift_s30p are scratch runs
of the bench's netlist in plain ngspice with the .spiceinit that signoff
writes, which wrote 6 us of VREF - VDET at each temperature, so that shorter
windows could be read from them afterwards. The last column is
`signoff sim signoff/sutchoprfdet.toml drift_transient --corner tt`. The CPU
is that of the three temperatures together.

=========================== =========== ========== ========== ========== ===========
Figure                      sensitivity drift_s20p drift_s20p drift_s30p drift\_
                            10 ps,      20 ps,     20 ps,     30 ps,     transient
                            10 us       5 us       6 us       6 us       20 ps, 6 us
=========================== =========== ========== ========== ========== ===========
S at -40 C (V/W)            3,398       3,305      3,347      3,332      3,347
S at 27 C (V/W)             2,449       2,405      2,422      2,415      2,422
S at 85 C (V/W)             1,908       1,883      1,890      1,881      1,890
error at -40 C (dB)         +1.423      +1.380     +1.406     +1.399     +1.405
error at 85 C (dB)          -1.083      -1.062     -1.077     -1.085     -1.077
CPU (s)                                            418        438        425
=========================== =========== ========== ========== ========== ===========

At 6 us the video node's settling of about 1 us still shares the last windows
with the gate coupling's tail, so the geometric estimate falls short and each
figure reads 1.0 to 1.5 % under the reference, partly also from the coarser
step. The errors agree within 0.02 dB (0.019 dB at -40 C, 0.006 dB at 85 C).
At 5 us the -40 C error falls 0.04 dB short. A 30 ps step took no less CPU
than 20 ps and left a noisier tail, so the bench keeps 20 ps. These are
figures of the core before the video shunt was added (section 4.10 gives the
compensated core).

On the compensated core the bench (`signoff sim signoff/sutchoprfdet.toml
drift_transient --corner tt`, now a command bench that runs the same deck
beside the model's law) read 1,961, 1,874 and 1,753 V/W at -40, 27 and
85 C, errors of +0.20 and -0.29 dB against the model's +0.14 and -0.25 dB,
a largest difference of 0.054 dB, in 508 s of CPU.

On the present compensation (section 4.13) the bench read 1,576, 1,545 and
1,431 V/W at -40, 27 and 85 C, errors of +0.09 and -0.33 dB against the
model's +0.03 and -0.29 dB, a largest difference of 0.054 dB (`make
signoff`, extracted core).

4.12 Short RF transients
------------------------

CI runs a short form of each RF transient, and `make rf_long` runs the long
forms of section 4.8 and of the model for the datasheet (`--at rf_long=1`, a
parameter of the sensitivity, channel and model benches). The sensitivity
bench and the model's transient take 6 us at 20 ps in place of 10 us at
10 ps, and read the same three 0.5 us windows at the end with the same tail
estimate. The channel bench keeps its 5 us and its 3 to 5 us window at
20 ps. Every short form drives the RF source at a prewarped frequency. The
drift_transient bench keeps its own 6 us at 20 ps without prewarping.

At a fixed step h the trapezoidal rule answers a sine of frequency f as the
circuit would answer one of tan(pi f h) / (pi h), which is 0.19 % high at
10 ps and 0.76 % high at 20 ps. The match and the detector's RF network then
see a detuned carrier, and the detected voltage reads 0.29 % low at 10 ps
and 1.16 % low at 20 ps. A source at atan(pi f h) / (pi h) (2.38205 GHz at
20 ps) is seen at 2.4 GHz exactly. rf_transient.inc moves the source there
with `alter` when the including deck sets rf_prewarp, and it then places
its windows on whole cycles of the source. The channel deck moves its source
the same way after its RF-off run and keeps its window, since it takes no
tail estimate.

The step and the source frequency were chosen from the scratch runs below,
which wrote VREF - VDET of the sensitivity fixture at every step for 10 us,
so that any window could be read afterwards. They are `signoff sim` runs of
scratch decks that differ from the bench only in that output and in setting
the frequency in the netlist, on the extracted core at tt and -40 dBm. The
last-window figure is the bench's, and the tail is the estimate of the model
and the drift_transient bench (measure.settled). CPU is user and system
time of the whole run.

====== ====================== =========== =========== =========== ===========
Run    Step, source           Last window With tail,  With tail,  CPU (s)
                              at 10 us    10 us       6 us
                              (V/W)       (V/W)       (V/W)
====== ====================== =========== =========== =========== ===========
s10    10 ps, 2.4 GHz         1,879.7     1,890.8     1,890.5     371
s20    20 ps, 2.4 GHz         1,863.2     1,874.3     1,874.0     192
s10w   10 ps, 2.39547 GHz     1,885.2     1,896.3     1,896.0     341
s20w   20 ps, 2.38205 GHz     1,886.9     1,898.3     1,896.2     186
====== ====================== =========== =========== =========== ===========

If the unwarped error goes as h squared, as the frequency error does, the
0.87 % by which 20 ps reads under 10 ps is three times the 10 ps error, and
the zero-step figure is 1,896.3 V/W. The prewarped 10 ps run reads exactly
that, and the prewarped 20 ps run 0.1 % above it. s10 is the present bench,
whose long-form run below reads the same 1,879.66 V/W.

The window lengths come from the same runs. The table below gives the
prewarped 20 ps runs at -40 dBm (s20w) and at the model's -35 dBm (p20w,
180.9 s of CPU, against p10 at 10 ps and 2.4 GHz, 362.7 s) with their last
window ending at each time.

=============================== ======= ======= ======= ======= ======= =======
Last window ends at (us)        5       5.5     6       7       8       10
=============================== ======= ======= ======= ======= ======= =======
s20w, last window (V/W)         1,864.6 1,868.1 1,871.2 1,876.5 1,880.7 1,886.9
s20w, with tail (V/W)           1,894.5 1,897.3 1,896.2 1,898.5 1,898.3 1,898.3
s20w, unsettled share (%)       1.58    1.54    1.32    1.16    0.93    0.60
p20w, with tail (V/W)           1,881.2 1,883.3 1,883.7 1,883.8 1,883.8 1,883.9
p10, with tail (V/W)            1,874.9 1,877.0 1,877.4 1,877.5 1,877.5 1,877.6
=============================== ======= ======= ======= ======= ======= =======

From 6 us the tail estimate stays within 0.12 % of its value at 10 us. At
5 us the video node's own settling still shares the windows and the estimate
falls 0.2 % short, and at 4 us 1.3 % short. A shorter sensitivity run would
still meet its row, but its printed unsettled share would be wrong and the
model needs the tail, so both take 6 us.

The benches themselves were then run in both forms on the extracted core
with the other blocks on their schematics, with `/usr/bin/time -v signoff
sim signoff/sutchoprfdet.toml sensitivity --corner tt --out build/sens_tt`,
the same with `--corner slow`, and `channel --corner tt`, each once more with
`--at rf_long=1`. CPU is user and system time.

============================ ========== ========== ========== ====== ======
Figure                       Long form  Short form Difference CPU,   CPU,
                                                              long   short
                                                              (s)    (s)
============================ ========== ========== ========== ====== ======
sensitivity, tt (V/W)        1,879.66   1,871.21   -0.45 %    363.9  107.5
unsettled share, tt (%)      0.62       1.45
sensitivity, slow (V/W)      1,600.71   1,589.65   -0.69 %    351.9  104.7
unsettled share, slow (%)    1.07       2.00
channel, tt (V/W)            52,305.4   52,482.1   +0.34 %    459.4  233.7
============================ ========== ========== ========== ====== ======

The short sensitivity reads low because its last window is 4 us earlier on
the gate coupling's tail. With the tail added the short form reads 0.4 %
over the long one at tt (1,899 and 1,891 V/W) and 0.25 % at slow (1,622 and
1,618 V/W). That and the channel's 0.34 % are about the error of the long
form's 10 ps step, which prewarping removes. A third of each row's margin at
the worst corner of the last CI run (1,601 V/W against 800 for the
sensitivity, 40,918 V/W against 23,880 for the channel) is 17 % of the
sensitivity and 14 % of the channel figure, and a design change that lowered
both figures by a quarter would leave 11 % and 7 %. The short forms save
about 250 s of CPU a corner in the sensitivity bench and 225 s in the
channel bench.

At 6 us the tail estimate responds to nanovolts in the window means, whose
steps are about 0.3 uV. The bench's short run at tt printed 1.45 %
unsettled where the waveform of s20w gives 1.32 %, because its means differ
from those of the scratch run by 2 nV. That is 0.13 % of the figure.

Attempts that failed, with their cause and fix:

* The first prewarped runs kept windows of exactly 0.5 us. The video node
  carries about 46 uV of RF, and 0.5 us at 2.39547 GHz is 1,197.7 cycles,
  so each window mean held part of a cycle. The means of 0.1 us windows
  scattered with an rms second difference of 171 nV against 1.1 nV in the
  unwarped runs, and the tail estimate of s10w jumped between 1,883 and
  1,920 V/W from one window end to the next. The windows now hold whole
  cycles of the source, which brings the scatter back to 1.1 nV.
* A 25 ps step, prewarped (run s25w, 8 us), took 143 s, only 4 % less CPU
  per microsecond than 20 ps, because the truncation check cut 36 % of its
  steps against 13 % at 20 ps. It read 0.4 % over the 20 ps run with a tail
  estimate that wandered by 0.2 %. 20 ps is the coarsest useful step.
* A 4 us channel run with the clock edge at 3 us and the window from 2 to
  4 us (run c20w4, 20 ps, prewarped) read 46,965 V/W, 10.2 % under the long
  form, and saved only 53 s of CPU against the 5 us short form. The channel
  keeps 5 us.

4.13 Compensation over mismatch
-------------------------------

The first compensation met its drift at nominal devices but not on every
part (design review, finding 30). A scratch configuration that adds a
30-sample row to the drift bench read abs(mean) + 3 sigma of the worst
error of 0.42 dB at tt on the rows' seeds 1 to 30 (`signoff sim` with
`--samples 30`, extracted core), and the review read 0.47, 0.60 and
0.55 dB at tt, slow and fast on other draws. VSH over the same 30 samples
had a sigma of 3.6, 6.0 and 20.3 mV at -40, 27 and 85 C, so the replica's
current varied by about 17 % (1 sigma) at 27 C. The kit's threshold
mismatch coefficients (5.5 mV um for nfet_01v8_lvt, 10.9 mV um for
pfet_01v8_lvt, 3.4 and 5.9 mV um for the regular devices) account for it.
The 8 x 2 um lvt loop mirror alone differs by 3.9 mV between xmtd and xmto,
5 to 8 % of the loop current, and the 2.5 x 1 um shunt against its 28 um
replica by 3.6 mV, about 10 % of the shunt's conductance. The PTAT share
then took 65 % of the loop current at 27 C and 87 % at 85 C, which
multiplied those errors three to eight times.

A linear current law cannot do much better at nominal devices than the
first compensation did. A scratch calculation took the shunt's conductance
and the replica's current from DC sweeps of the two devices at each
temperature, the uncompensated sensitivity and RV from the drift bench, and
formed the divider 1 / (1 + G 2 (RV + Riso)), which reproduces the bench's
attenuation within 0.006. Over every mix of loop current and PTAT share it
found a best worst error of 0.34 dB over the three corners and both powers
for any attenuation at 27 C from 0.55 to 0.79. The spread of the corners and
of the two powers at -40 C sets that figure, not the share. The share was
therefore cut to a quarter of the loop current, which lowers the shunt's
attenuation at 27 C from 0.77 to 0.63 and the sensitivity by 18 %.

The table gives the present bias. Every device whose error reaches the
shunt was enlarged, and the replica is sixteen units of the shunt itself.

========= ============================================ ===================================
Device    Size                                         Reason
========= ============================================ ===================================
xmtd/m/o  pfet_01v8_lvt W = 24 um, L = 6 um            1:1 mirror, 144 um^2 each
xmp3/xmn3 pfet_01v8 and nfet_01v8 W = 8 um, L = 16 um  vbn diode, four times the unit area
xmtk      nfet_01v8 W = 3.7 um, L = 16 um on VBN       PTAT share, 0.30 uA at 27 C
xmsr1-16  nfet_01v8_lvt W = 7.5 um, L = 3 um           replica, sixteen shunt units
xmsh      nfet_01v8_lvt W = 7.5 um, L = 3 um           shunt, 22.5 um^2
========= ============================================ ===================================

The replica's current is 1.25, 0.94 and 0.69 uA at -40, 27 and 85 C at tt,
and VSH 410, 341 and 278 mV (scratch operating points of the bias block).
The loop and the start-up are unchanged, and the start-up bench reads VSH of
at least 263 mV at the end of every ramp from -40 to 85 C (fast, 85 C).

The attempts below were run with `signoff sim signoff/sutchoprfdet.toml
drift --corner tt,slow,fast` on the extracted core as it then was, the
model deck's copy of the shunt carrying the new size.

============================================ ========== =================================
Attempt                                      worst (dB) cause and fix
============================================ ========== =================================
devices enlarged, share kept at 65 %         0.81       the 3 um shunt conducts more for
                                                        its current than the 1 um one, so
                                                        the cold end was overcompensated
                                                        (-0.71 dB at fast, -40 C,
                                                        -25 dBm); share cut
share half of the loop current, 15 units     0.38       fast, -40 C, -25 dBm still
                                                        overcompensated; share cut to
                                                        40 % of that, 16 units
share a quarter, 16 units (present)          0.33       slow at 85 C and fast at -40 C
                                                        balanced
============================================ ========== =================================

The drift of the present design at nominal devices, in dB against 27 C, is
below (`signoff sim signoff/sutchoprfdet.toml drift --corner tt,slow,fast`,
extracted core with the new shunt drawn).

================== ======= ======= ======= ======= ======= ==========
Corner, power      -40 C   0 C     70 C    85 C    worst   S27 (V/W)
================== ======= ======= ======= ======= ======= ==========
tt, -40 dBm        +0.03   +0.07   -0.20   -0.29   0.29    1,576
tt, -25 dBm        -0.21   -0.02   -0.11   -0.17   0.21
slow, -40 dBm      +0.09   +0.09   -0.23   -0.33   0.33    1,278
slow, -25 dBm      -0.10   +0.02   -0.16   -0.24   0.24
fast, -40 dBm      -0.04   +0.04   -0.16   -0.24   0.24    1,892
fast, -25 dBm      -0.31   -0.06   -0.05   -0.10   0.31
================== ======= ======= ======= ======= ======= ==========

The row drift_mismatch reads abs(mean) + 3 sigma of the worst error of
0.382, 0.435 and 0.438 dB at tt, slow and fast (mean 0.303, 0.338 and
0.312 dB, sigma 0.026, 0.033 and 0.042 dB, worst sample 0.441 dB at fast),
from `make signoff` at tt and `signoff sim signoff/sutchoprfdet.toml
drift_mismatch --corner slow,fast --samples 30` at slow and fast, on the
extracted core with the new shunt drawn.

Over mismatch the spread that remains comes mostly from the detector itself.
Over 30 samples at fast the error at -40 C has a sigma of 0.06 dB and a
correlation of -0.82 with RV, which varies by 4 % at 27 C and 5 % at -40 C
(threshold mismatch between the detector units and their VGB replica).
VSH varies by 0.85 mV at 27 C against 6 mV before. A scratch run with the
model deck's shunt 2.8 % wider, which is what a threshold difference of
1 mV between shunt and replica does, moved the errors by -0.021 dB at
-40 C and +0.015 dB at 85 C. The drift is therefore insensitive to a
systematic difference between the shunt and a replica in another block
(layout notes, section 1).

The row drift_mismatch runs the drift bench at -40, 27 and 85 C only, with
the detector deck's DC sweeps at 2 mV steps over +/-150 mV in place of
0.5 mV over +/-300 mV. That sweep holds the swing at -25 dBm with room to
spare, and the cubic spline of the law is exact to far below the figures'
last digit at that step. A scratch configuration with a 30-sample row on
the full drift bench ran both on the same samples (`--samples 30`). On the
first compensation at tt the worst error of each sample differed by at most
0.0011 dB, and on the present design at slow by at most 0.0005 dB (0.0034 dB
on the error at -40 C and -40 dBm, which the full bench reads at 0 C as
well). abs(mean) + 3 sigma read 0.4352 dB on the full bench and 0.4354 dB on
the reduced one at slow. The reduced bench takes about 9.5 s of CPU a
sample, 850 s for the row's 90 samples.

The match's coil is the specification's fixed-Q coil, whose loss has no
temperature coefficient. A wound copper coil's loss rises by about 0.2 %/K
at 2.4 GHz. The bench drift_copper_coil gives the coil that coefficient from
27 C (match parameter coil_tc = 0.002) and reads, in dB
(`signoff sim signoff/sutchoprfdet.toml drift_copper_coil --corner
tt,slow,fast`, extracted core):

================== ======= ======= ======= ======= =======
Corner, power      -40 C   0 C     70 C    85 C    worst
================== ======= ======= ======= ======= =======
tt, -40 dBm        +0.19   +0.13   -0.30   -0.42   0.42
tt, -25 dBm        -0.07   +0.04   -0.20   -0.30   0.30
slow, -40 dBm      +0.25   +0.15   -0.33   -0.46   0.46
slow, -25 dBm      +0.04   +0.08   -0.25   -0.36   0.36
fast, -40 dBm      +0.12   +0.10   -0.26   -0.38   0.38
fast, -25 dBm      -0.18   0.00    -0.14   -0.22   0.22
================== ======= ======= ======= ======= =======

The copper coil adds about +0.16 dB at -40 C and -0.13 dB at 85 C, in the
direction of the residual drift. With mismatch added it would reach the
0.5 dB limit, so a product that uses a copper coil should recentre the
compensation with a larger PTAT share, at some cost in the spread over
mismatch. That share was not designed or run. The rows keep the specification's
fixed-Q coil.
