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
DC block goes to VSS.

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
tens of nA once the core runs.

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
======== ================== ===========================================

3. Results
==========

The figures below come from the schematic. The locked figures are from
`signoff sim` (benches detector, s11 and startup). Sensitivity, Cd and the
operating points are from plain ngspice runs in a scratch folder with the
signoff header and .spiceinit. The sensitivity runs put 2 pF on each video
output in place of the chopper and pair gates, ran 5 us at 20 ps steps from
the RF-off operating point, and averaged the last 0.5 us. They were still
rising by 1 to 2% per 0.5 us, so they read slightly low. The 20 ps step reads
low as well (section 4.8), so the sensitivity rows are lower bounds.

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

At tt and 27 C the detected voltage VREF - VDET at 20 ps steps is 0.223 mV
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

4.8 Transient step
------------------

At 2.4 GHz a 20 ps step gives only 21 points a carrier cycle. The tt
sensitivity at -40 dBm read 2,230 V/W at 20 ps, 2,590 V/W at 10 ps and
2,790 V/W at 5 ps, and 2,410 V/W at 20 ps with Gear integration. The error
roughly halves with the step, so the settled value lies near 3,000 V/W. An RF
bench must use a step of 5 ps or less, or extrapolate from two steps, before
it reads within a few percent.

4.9 Lower video resistance
--------------------------

The first offset runs of the whole channel (30 samples at tt, 109 uV at
3 sigma) raised the question whether the input chopper's charge, drawn through
RV, set the residual offset. The replica current was raised from 1/5 to 1/2 of
the reference, which halved RV (detector bench: 124, 140 and 107 kOhm at 0 C
at tt, slow and fast). The offset did not move, so charge through RV was not
the cause, but the lower RV was kept because it also lowers the detector's
noise and the input chopper's switched-capacitor loss.

