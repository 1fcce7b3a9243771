Amplifier design failures
=========================

Each entry names the run that showed the failure, its cause and the fix.
Scratch runs used the kit models with the same options as signoff; the rows
named here were rerun with `signoff sim` on the schematic.

1. pfet_01v8 input pairs have no headroom
-----------------------------------------

A DC sweep of pfet_01v8 (W = 30 um, L = 10 um, 2.5 uA) put the source at
1.63 V for a gate at 0.40 V at tt, above the 1.62 V supply of the slow
corner, because its threshold is near 1.1 V at long L. Both pairs are
pfet_01v8_lvt. With the n-well at vdd the body effect lifts the signal pair's
source to about 0.65 V, which lets the folding nodes sit near 0.3 V.

2. Mirror ratios from fingered devices
--------------------------------------

Scratch runs without `ngbehavior=hsa` gave fingered devices (nf > 1) 10 to 20%
less current a finger than a single unit, and two sizes (pfet_01v8 w=4 nf=2
l=4, nfet_01v8 w=6 nf=3 l=4) stopped with a fatal BSIM4 check. Under the
signoff settings every finger carries the unit's current. All balancing of the
folding nodes was redone with signoff's .spiceinit.

3. Common-mode feedback out of range
------------------------------------

The first folding sinks carried more than the pairs and the top sources
supplied, so the outputs sat at 0 V with the CMFB share turned off, a stable
dead state. The next cut had too little sink, and the outputs went to the
rail with the CMFB share at its maximum. The fixed sinks are now eleven
fingers and the CMFB share two fingers at balance out of four, in the same
units as the tails (ten fingers) and the top sources (three fingers), so the
balance holds over the corners. The loop bench prints the output common mode
(0.37 V slow, 0.41 V tt, 0.45 V fast).

4. Low loop gain from weak-inversion sinks
------------------------------------------

With the folding nodes near 0.11 V the sinks (nfet_01v8, W/L = 32, weak
inversion) had gds = 4.3 uS, because 0.11 V is only four thermal voltages.
The loop gain at 100 Hz was 24 to 33 dB and the closed-loop gain 29.6 to
29.9 dB. The sinks are now long (W = 44 um in fingers of 4 um, L = 15 um) in strong inversion
with the folding nodes near 0.35 V, and the loop gain is 44 to 49 dB (loop
bench, schematic, three corners).

5. Noise over the limit
-----------------------

The first .noise run read 73 nV/rtHz at 50 kHz at tt. The contribution list
showed the weak-inversion sinks' channel noise (51 nV/rtHz) and flicker
(32 nV/rtHz) on top. Moving the sinks to strong inversion (lower gm for the
same current), the pair to W/L = 32 at 4.5 uA a device, and the divider to
a 2.58 kOhm unit brought the noise bench to 46 to 49 nV/rtHz at the three
corners. Entry 10 gives the sink sizes that are now used.

6. Slow mirror pole in the CMFB
-------------------------------

With the CMFB mirror at L = 15 um the common-mode phase margin was 47 degrees
at the slow corner, because the mirror's gate capacitance and its low gm put a
pole near 0.9 MHz. The mirror is now L = 6 um, and the loop bench reads 50 to
52 degrees.

7. Residual offset over the limit, three attempts
-------------------------------------------------

The offset bench (30 samples a corner, schematic) was missed on the first
cut. The attempts are listed in order.

- Attempt 1, pairs W = 200 um, L = 1.5 um, NMOS cascodes 32 um^2: 109 uV at
  tt, with a sigma of 36 uV and the two chopper half periods settled to
  within 0.01 mV. The residual did not follow the unchopped offset.
- Attempt 2, RV halved from 270 to 124 kOhm (front-end notes, section 4.9):
  109 uV at tt again, so charge drawn through RV was not the cause.
- Cause found: the NMOS and PMOS cascodes sit after the demodulating
  choppers, so their threshold mismatch moves the folding node by the same
  amount in both phases and turns into a current error through the folding
  node's conductance. That error is not chopped.
- Attempt 3, pairs at L = 2.5 um (lower drain conductance at the folding
  nodes) and cascodes of 256 um^2 (NMOS) and 128 um^2 (PMOS): 24.6 uV tt,
  29.6 uV slow, 45.0 uV fast. The row is met on the schematic at every
  corner, with little margin at the fast corner, where the pairs' output
  conductance is highest. The stretch row (20 uV) is still missed.

8. Integration method of the offset bench
-----------------------------------------

Trapezoidal integration makes high-impedance chopper inputs ring from step to
step (clocking notes, section 3). One offset sample at tt (seed of sample 3)
was rerun with Gear integration and gave -13.66 uV against -13.67 uV with the
default, so the offset bench keeps the default method.

9. Temperature sweep
--------------------

`make temperature` (detector and loop benches at 0, 27 and 70 C at each
corner's process and supply, schematic) met every row. The lowest margins
were the common-mode phase margin of 47.8 degrees at ff, 1.98 V and 0 C, and
the closed-loop gain of 30.10 dB at ff, 1.98 V and 70 C. The detector's RV
ran from 81 kOhm (ff, 70 C) to 140 kOhm (ss, 0 C).

10. Crossings of the ranges
---------------------------

The short benches were run once at ff and 70 C with a 1.62 V supply
(`signoff sim ... --corner fast --at vdd=1.62`, schematic). Detector, s11,
loop, noise, startup and nonoverlap met their rows there. The offset bench
did not: 112 uV with the sizes of entry 7. At the low supply the pairs' n-well
(at vdd) gives less body effect, the signal pair's source fell to 0.55 V
while the folding nodes sat at 0.40 V, and each pair unit's drain conductance
rose to 3 uS. Two changes followed.

- Pairs at W = 40 um, L = 5 um a unit: 61 uV, but the noise bench read
  56.9 nV/rtHz at the slow corner. Not kept.
- Sinks with a lower saturation voltage (fingers of W = 4 um, L = 15 um in
  place of W = 2 um, L = 15 um) and a stronger cascode bias diode, so the
  folding nodes sit lower: 42.4 uV at the low supply, and 26.1, 29.0 and
  29.9 uV at tt, slow and fast. The noise bench reads 50.4, 52.5 and
  49.1 nV/rtHz. Kept, and the case is the row offset_low_supply.

Passives against transistors were run as scratch decks made from the
signoff run folders with the resistor and capacitor corner swapped (ss with
res and cap low, ff with res and cap high). S11 read -19.3 and -20.1 dB and
the non-overlap gap 8.3 and 13.4 ns. The loop's common-mode phase margin
read 44.7 degrees at ss with res and cap low, under the 45 degree row. The
CMFB pair was narrowed from W = 10 um to 4 um, which lowers its gm, and the
margin is now 51.7 degrees there (54.5 to 56.0 degrees at the three corners).
These passives crossings are not rows, because the corners are locked.

11. Offset term that grows as the supply drops
----------------------------------------------

The offset at ff, 70 C and 1.62 V (42.4 uV, sigma 13.9 uV, seeds 1 to 30)
left too little margin for a fresh draw of the extracted core. Each of the
30 samples was rerun as an operating point that printed the threshold of
every matched device, and the offsets were regressed on the threshold
differences. Two terms stood out, both after the demodulators and so not
chopped.

- The NMOS cascodes (correlation -0.71, 32 uV per mV, 0.30 mV sigma). Their
  threshold difference moves the cascode sources, and the folding nodes'
  conductance, mostly the pairs' drain conductance, turns it into current.
  A 1 mV step in series with one cascode gate, with no mismatch, gave
  33.2 uV at 1.62 V and 28.5 uV at 1.98 V.
- The demodulating chopper's switches (correlation +/-0.61 for the straight
  and crossed switch of one folding node, 0.44 uV per mV, 19 mV sigma at
  W = 1 um). A difference of on-resistance between the two switches of one
  node steps that node's voltage at every clock edge, and the demodulator
  rectifies the step into a current. The on-resistance follows the clock's
  overdrive, so this term grows as the supply drops.

The switches were widened to W = 4 um and the cascodes doubled to
W = 128 um, L = 4 um. Pairs lengthened to L = 5 um (same area) gave 36 uV
alone and raised the closed-loop gain to 30.37 dB, so they were not changed.
The loop bench read 53.4 to 55.1 degrees of common-mode phase margin and
gain 30.18 to 30.22 dB, the noise bench 49.3 to 52.6 nV/rtHz.

The table below gives abs(mean) + 3 sigma of 30 samples from the offset bench
(`signoff sim ... offset --samples 30`, schematic) for the seeds of the
sign-off rows and for a second, disjoint set (`--seed 1000`, seeds 10000001
to 10000030). The standard error of abs(mean) + 3 sigma from 30 samples is
about 0.4 sigma, 2 to 3 uV here.

==================================== ======== ======== ======== ============
Seeds and netlist                    tt       slow     fast     fast, 1.62 V
==================================== ======== ======== ======== ============
1 to 30, schematic, before (uV)      26.1     29.0     29.9     42.4
1 to 30, schematic (uV)              15.0     16.8     18.6     24.6
10000001 to 10000030, schematic (uV) 14.2     16.3     17.7     23.5
1 to 30, extracted core (uV)         15.2     16.9     18.6     24.9
10000001 to 10000030, extracted (uV) 13.8     17.7     16.5     24.3
==================================== ======== ======== ======== ============

The last two rows are from the same bench with the drawn core extracted
(fingers merged into the schematic's units, layout notes, section 5) and the
rest of the channel on the schematic, the first from the sign-off run of the
configuration. The extracted core draws fresh mismatch values, and both sets
stay within about one standard error of the schematic's figures.

12. Passive corners crossed, on the drawn core
----------------------------------------------

`make crossings` runs the benches once, outside CI, at two corners of the
configuration signoff/crossings/passives.toml: ss, 1.62 V and 0 C with
resistors and capacitors low, and ff, 1.98 V and 70 C with them high. The
core is the extracted one with its fingers merged into the schematic's
units, the rest is schematic, and the offset uses ten seeds. Every row was
met. The table gives the figures of that run, except S11, which was rerun
alone after its bench gained the wire-load estimates at RFIN and VGB.

====================================== ================== ==================
Figure                                 ss, passives low   ff, passives high
====================================== ================== ==================
video resistance at 0 C (kOhm)         105.8              141.2
worst S11 in band (dB)                 -17.0              -19.1
start-up, smallest reference (uA)      1.08               0.98
non-overlap (ns)                       8.34               13.46
closed-loop gain (dB)                  30.25              30.18
phase margin (deg)                     88.3               88.7
common-mode phase margin (deg)         50.4               57.7
noise at 50 kHz (nV/rtHz)              45.9               56.4
offset, ten seeds (uV)                 21.5               17.7
sensitivity at -40 dBm (V/W)           2,747              1,986
channel responsivity at 5 us (V/W)     78,157             51,246
====================================== ================== ==================

The noise at ff with high resistors comes closest to its row (56.4 against
60 nV/rtHz), because the divider's resistors carry most of the 25 nV/rtHz
of its budget and rise with the resistor corner. The offset of ten seeds at
ss with low passives (sigma 7.0 uV) is an estimate with a standard error of
about a quarter of its value.

The crossings were run again whole on the present design, with the 15 uA
tails of entry 17 and the video shunt bias of the front-end notes
(section 4.13), by the two `signoff sim` commands of `make crossings`.
Every row was met. The offset rows there read 27.6 uV at ss with low
passives (25.2 uV at 85 C and 30.3 uV at -40 C) and the stretch row of
20 uV is missed at those crossings.

====================================== ================== ==================
Figure                                 ss, passives low   ff, passives high
====================================== ================== ==================
video resistance at 0 C (kOhm)         105.8              141.2
worst S11 in band (dB)                 -17.0              -19.1
start-up, smallest reference (uA)      1.08               0.98
non-overlap (ns)                       8.34               13.46
closed-loop gain (dB)                  30.30              30.23
phase margin (deg)                     85.4               86.4
common-mode phase margin (deg)         54.5               58.6
noise at 50 kHz (nV/rtHz)              39.2               47.8
sensitivity at -40 dBm (V/W)           1,569              1,460
channel responsivity at 5 us (V/W)     48,080             42,393
====================================== ================== ==================

13. Cascode threshold difference
--------------------------------

The NMOS cascodes sit after the demodulating chopper, so a threshold
difference between them is not chopped. Their random mismatch is part of the
30 samples of the offset rows, but a systematic difference from the layout
(gradient, well proximity, unequal routing) is not (design review, finding
21). The cascode_step bench runs the offset bench's transient twice without
mismatch, the second time with the delvto of one cascode (xmna) raised by
1 mV, and prints the change of residual offset per millivolt
(cascode_step_uv). A higher threshold on xmna gives a negative offset. The
table gives its magnitude from `signoff sim signoff/sutchoprfdet.toml
cascode_step` with `--corner tt,slow,fast`, and with `--corner fast --at
vdd=1.62` and `--at temp=85` for the last two lines (schematic of the
amplifier, extracted core). It also gives the margin that the extracted
offset rows of entry 11 leave under the specification's 50 uV limit, and
the systematic difference that would take that margin.

==================== ============ ============ ===========
Condition            Step (uV/mV) Margin (uV)  Takes (mV)
==================== ============ ============ ===========
tt                   22.7         34.8         1.53
slow                 22.4         33.1         1.48
fast                 27.7         31.4         1.13
ff, 70 C, 1.62 V     35.7         25.1         0.70
ff, 85 C, 1.62 V     50.8
==================== ============ ============ ===========

The last line is beyond the operating range and has no offset row, so no
margin is given. The offset bench was not run there.

A 1 mV step moves the cascode's source, which the demodulator connects to a
folding node, and the node's conductance turns it into a current that the
loop cancels at the signal pair. The input-referred step is then close to
the node's conductance over the gm of one signal device. An operating point
of the bench's own deck, run with signoff's .spiceinit, gives the parts
below (each pair device is two units).

===================================== ========== ==================
Quantity                              tt         ff, 85 C, 1.62 V
===================================== ========== ==================
signal pair source (V)                0.695      0.528
folding node (V)                      0.311      0.358
signal device drain conductance (uS)  0.79       4.41
feedback device (uS)                  0.63       0.70
sink xms1 (uS)                        0.76       0.92
CMFB share xmv1 (uS)                  0.14       0.15
folding node, total (uS)              2.32       6.19
signal device gm (uS)                 91.1       102.2
estimate (uV/mV)                      25.5       60.5
bench (uV/mV)                         22.7       50.8
===================================== ========== ==================

The estimate reads 12 to 19 % above the bench. At the low supply and 85 C
the signal pair has only 0.17 V across it (its saturation voltage is
93 mV), and its drain conductance is 71 % of the node's. At tt the node's
conductance is spread over the pair, the sink and the CMFB share.

The folding node voltage is set by the cascode bias diode (xmbn) and sits
between the signal pair's headroom and the sinks' saturation (0.16 V at tt,
0.22 V at ff and 85 C). Scratch runs of the same bench with xmbn changed,
restored afterwards, gave the steps below in uV per mV.

================================ ======= ======= ================ ================
xmbn                             tt      slow    ff, 70 C, 1.62 V ff, 85 C, 1.62 V
================================ ======= ======= ================ ================
W = 0.42 um, L = 5 um (drawn)    22.7    22.4    35.7             50.8
W = 0.84 um, L = 5 um (lower)    42.8    39.1    52.3             55.1
W = 0.42 um, L = 3 um (lower)    33.9    30.2    44.8             47.8
W = 0.42 um, L = 7 um (higher)   20.9    20.5    72.9             161.5
================================ ======= ======= ================ ================

The present bias is the best of these where the margin is smallest. A lower
folding node gains 6 % at 85 C and raises the step at tt by half or more,
because the sinks leave saturation. A higher one gains 8 % at tt and
doubles the step at ff, 70 C and 1.62 V, because the signal pair leaves
saturation. More tail current raises the pairs' gm and drain conductance
nearly alike in weak inversion, so the ratio barely moves and the power
rises. Longer pairs were tried in entry 11 and moved the closed-loop gain.
Only a change of topology removes the term, with the demodulator above the
NMOS cascodes, where it would switch high-impedance nodes. The amplifier is
therefore unchanged, and the loop, noise and offset rows stand as signed
off.

The term is held by the layout instead. The cascodes, the sinks and the top
sources must be drawn in common centroid with dummies when the amplifier is
drawn, which is later work. The start-up calibration trims a static term
of this kind, because its trim acts on the cascode gates (calibration
notes, section 2).

14. Video filter capacitor orientation
--------------------------------------

All four capacitors of the video filter had their bottom plates on VON, so
the bottom plate's capacitance to the substrate loaded one side only and
would turn output common mode into a differential error of about 1 % above
the corner (design review, finding 24). Two units now have the bottom plate
on VOP and two on VON. The loop bench at tt (`signoff sim
signoff/sutchoprfdet.toml loop --corner tt`, schematic) printed the same
gain and phase margins before and after, because the kit's cap_mim_m3_1
model has no bottom-plate capacitance.

15. Noise at the hot end of the wider range
-------------------------------------------

The noise bench instantiates the pairs and choppers itself rather than the
core, so its figures are schematic throughout. They rise with temperature at
every corner and come closest to the specification's 60 nV/rtHz at ss,
1.62 V and 85 C. The table gives the figures from `signoff sim
signoff/sutchoprfdet.toml noise --corner tt,slow,fast`, which also runs the
rows at -40 and 85 C, and from `--corner slow --at temp=70`.

=========================== ======== ======== ======== ======== ========
Corner (nV/rtHz)            -40 C    0 C      27 C     70 C     85 C
=========================== ======== ======== ======== ======== ========
slow, ss, 1.62 V            48.5     52.6              58.3     59.4
tt, 1.8 V                   44.4              50.5              54.6
fast, ff, 1.98 V            40.5                       49.3     50.4
=========================== ======== ======== ======== ======== ========

The same deck at ss, 85 C and 1.98 V (`--corner slow --at temp=85 --at
vdd=1.98`) reads 56.9 nV/rtHz, so part of the slow corner's figure comes
from its low supply.

Scratch copies of the bench's run deck, with signoff's .spiceinit and the
corner, supply and temperature set in the header, ran `.noise` with one
summary point and wrote every device's output contribution from the noise1
plot. Each was divided by the closed-loop gain at 50 kHz, which reproduces
the bench's figure. The table groups them for ss and 1.62 V, gives each
group's share of the noise power at 85 C and its share of the rise in power
from 0 to 85 C.

============================================ ====== ====== ======== ========
Group (nV/rtHz)                              0 C    85 C   85 C (%) rise (%)
============================================ ====== ====== ======== ========
sinks xms1, xms2, channel                    33.4   36.8   38.3     31.4
sinks xms1, xms2, flicker                    13.4   13.0   4.8      -1.3
signal and feedback pairs, channel           20.6   24.5   17.1     23.1
signal and feedback pairs, flicker           6.2    6.3    1.1      0.1
CMFB share xmv1, xmv2, channel               16.6   18.4   9.6      8.4
CMFB share xmv1, xmv2, flicker               12.6   12.3   4.3      -1.3
divider resistors                            15.5   18.1   9.3      11.8
feedback chopper switches                    12.0   16.6   7.8      17.5
input chopper switches                       8.7    11.3   3.6      6.8
top sources xmta, xmtb                       11.0   12.1   4.1      3.4
total                                        52.6   59.4   100      100
============================================ ====== ====== ======== ========

The bias current of the beta multiplier grows as about T^0.8 (0.81 uA at
0 C, 1.00 uA at 85 C). A sink's channel noise at the input is
gamma 4kT gm_sink / gm_sig^2, where gm_sig is the gm of one signal device
(two units, 78.6 and 83.3 uS). The sinks' current follows the bias (8.8 to
11.0 uA), but their overdrive rises from 144 to 222 mV as the mobility
falls, so gm_sink drops from 110 to 105 uS while the model's excess factor
(tnoimod = 1) rises from 2.06 to 2.25 with the overdrive. With 4kT up 31 %,
the sinks' noise power rises 21 %. The CMFB share follows the same law. The
divider gives 4kTR with the high-poly resistance 4 % higher at 85 C (the
bench's known-resistor check). The chopper terms grow fastest. At 1.62 V
only the NMOS of each transmission gate conducts at these levels (W = 0.42
um, gates near 0 and 0.44 V), and the feedback switch's conductance falls
from 188 to 126 uS between 0 and 85 C as its overdrive and mobility fall.
The flicker terms at 50 kHz are flat or fall slightly, so flicker's share
drops from 17 % at -40 C to 11 % at 85 C.

Three changes would lower the figure, each at a cost to other rows.

- Chopper NMOS switches at W = 0.84 um in both choppers: a scratch run at
  ss, 1.62 V and 85 C read 57.3 nV/rtHz. The switches then inject twice the
  charge at the pair gates and load the detector with twice the
  capacitance, which bears on the residual offset rows, and the offset bench
  was not run with them.
- More tail current raises gm_sig and lowers the folding-node and pair
  terms (about 80 % of the power), at the cost of supply power. The cascode
  step of entry 13 does not improve with it.
- Sinks of lower gm for their current need more overdrive, which takes the
  folding-node headroom that entry 13 balances between the signal pair and
  the sinks at ff and 1.62 V.

None was taken at first. The row held at 59.4 nV/rtHz, 0.6 nV/rtHz under
the limit, until entry 17 raised the tail current.

16. Offset at ff, 1.62 V and 85 C
---------------------------------

The offset bench at ff, 1.62 V and 85 C (`signoff sim
signoff/sutchoprfdet.toml offset --corner fast --at vdd=1.62 --at temp=85
--samples 30 -j 2`, schematic of the amplifier, extracted core, seeds 1 to
30, run once) read 41.0 uV, with a mean of +2.3 uV and a sigma of 12.9 uV.
The row offset_hot_low_supply is met. The figure at 70 C, 24.9 uV, is that
of entry 11 and predates the video shunt. It was not rerun. The cascode step
bench (`signoff sim signoff/sutchoprfdet.toml cascode_step --corner fast
--at vdd=1.62 --at temp=70,85`) reads 35.6 and 50.8 uV per mV, as in entry
13.

Operating points of the whole channel without mismatch (scratch deck, kit
models at ff with resistors and capacitors low, signoff's .spiceinit,
extracted core, the clock low) give the table below.

===================================== ========== ==========
Quantity                              70 C       85 C
===================================== ========== ==========
signal pair source (V)                0.547      0.528
folding node (V)                      0.344      0.358
cascode bias vbnc (V)                 0.889      0.896
signal unit Vds (mV)                  202        169
signal unit Vdsat (mV)                88         93
tail source xmts Vsd (V)              1.07       1.09
signal device drain conductance (uS)  2.47       4.41
feedback device (uS)                  0.69       0.70
sink xms1 (uS)                        0.94       0.92
CMFB share xmv1 (uS)                  0.15       0.15
folding node, total (uS)              4.25       6.19
signal device share of node (%)       58         71
signal device gm (uS)                 102.3      102.2
cascode xmna gm (uS)                  79.7       79.3
sink xms1 gm (uS)                     123.6      122.3
estimate, node over gm (uV/mV)        41.6       60.5
cascode step bench (uV/mV)            35.6       50.8
===================================== ========== ==========

Only the signal pair's drain conductance moves. Its gate sits near 0 V, so
its source falls 19 mV as the lvt threshold falls. The folding node rises
14 mV, because the cascode bias diode xmbn is in strong inversion and its
gate rises 7 mV while the weak-inversion cascode's gate-source voltage falls
7 mV. The signal units lose 33 mV of drain-source voltage against a
saturation voltage that grows by 5 mV, and their conductance rises by 79 %.
The tail source keeps over 1 V, and the gm of the pairs, cascodes and sinks
moves by about 1 % or less. The node's conductance and the estimate rise by 46 %,
the bench's step by 42 %.

Each of the 30 samples was rerun as an operating point from its own run
deck, and the delvto of every matched device was read. The difference of
the NMOS cascodes' delvto has a sigma of 0.224 mV and a correlation of
-0.98 with the sample's offset. A fit on the NMOS and PMOS cascode
differences gives -51.7 and -3.0 uV per mV with 2.1 uV left, so the NMOS
cascodes carry 11.6 uV of the 12.9 uV sigma, at a slope close to the
bench's step. With that term scaled to the step at 70 C, the same samples
give a sigma of 9.6 uV and abs(mean) + 3 sigma of about 30 uV. This is an estimate, not a
run. The rise of sigma between 70 and 85 C is the rise of the cascode step,
which follows the signal pair's drain conductance.

The term could be lowered by larger NMOS cascodes (twice the area would
take 11.6 uV to about 8.2 uV at 85 C), at the cost of area and more
capacitance at the folding nodes, which lowers the non-dominant pole. A
different folding-node bias was tried in entry 13 and trades this corner
against tt. A start-up calibration removes the static part, but the
term drifts by 15 uV per mV of cascode difference between 70 and 85 C.
None of these was run through the offset bench here. Entry 17 takes the
larger cascodes with a lower folding node and more tail current.

17. Tail current and NMOS cascodes for the wider range
------------------------------------------------------

The noise at ss, 1.62 V and 85 C (entry 15) and the offset at ff, 1.62 V
and 85 C (entry 16) were the two rows closest to their limits over -40 to
85 C (design review, finding 33). Four sizes in the amplifier changed
together, and the table lists them.

================================ ========================= =========================
Devices                          Before                    After
================================ ========================= =========================
tails xmts, xmtf                 10 fingers, 10 uA at tt   15 fingers, 15 uA at tt
folding sinks xms1, xms2         11 fingers, 660 um^2      16 fingers, 960 um^2
NMOS cascodes xmna, xmnb         W = 128 um, L = 4 um      W = 128 um, L = 8 um
CMFB pair xmc1, xmc2             W = 4 um, L = 1 um        W = 4 um, L = 3 um
================================ ========================= =========================

Each sink gains the five fingers that the tails add, so each folding node
keeps its balance of tail current plus 3 uA of cascode current less 2 uA of
CMFB share. The output common mode rises by 11 to 23 mV.

Noise. A sink's channel noise at the input goes as gm_sink / gm_sig^2
(entry 15). At ss, 1.62 V and 85 C the gm of one signal device rises from
83.3 to 118.9 uS and that of a sink from 105 to 153 uS, so the sinks' share
falls from 36.8 to 30.9 nV/rtHz and the pairs' own from 24.5 to
21.2 nV/rtHz. The noise bench reads 51.2 nV/rtHz there. The divider and
the chopper switches, which are not in the amplifier, now carry 28 % of the
noise power there.

Offset. More tail current lifts the signal pair's source, and the cascodes'
W/L of 16 in place of 32 raises their gate-source voltage and sets the
folding nodes about 20 mV lower. Entry 15 expected the cascode step not to
improve with tail current, because gm and drain conductance rise alike.
That holds at a fixed drain-source voltage only. The operating point of the
noise bench's deck at ff, 1.62 V and 85 C (clock held, scratch run with
signoff's .spiceinit) gives the parts of the step in the next table, laid
out as in entry 13.

===================================== ========== ==========
Quantity                              Before     After
===================================== ========== ==========
signal pair source (V)                0.528      0.549
folding node (V)                      0.358      0.339
signal unit Vds (mV)                  169        211
signal unit Vdsat (mV)                93         105
signal device drain conductance (uS)  4.41       3.93
feedback device (uS)                  0.70       0.91
sink xms1 (uS)                        0.92       1.69
CMFB share xmv1 (uS)                  0.15       0.17
folding node, total (uS)              6.19       6.70
signal device gm (uS)                 102.2      144.8
estimate, node over gm (uV/mV)        60.5       46.3
cascode step bench (uV/mV)            50.8       39.6
===================================== ========== ==========

The doubled gate area of the cascodes lowers the sigma of their threshold
difference by a factor of 1.41, from 0.224 mV (entry 16) to about 0.16 mV.
With the smaller step this takes the cascode term of the hot offset from
11.6 uV to about 6.3 uV sigma. The offset bench measures a sigma of 7.2 uV
against 12.9 uV on the same seeds. At the cold end the sinks keep about
110 mV above their saturation voltage at ff and -40 C, where it is least
(120 mV before), and the cascode step at -40 C did not move.

Common mode. The cascode's gate-source capacitance sits at the folding node,
where it sets a pole of the CMFB loop with the cascode's gm. At ff and
-40 C it is 4.1 pF at L = 8 um against 1.9 pF at L = 4 um, and the CM phase
margin there fell to 44.7 degrees with the old CMFB pair. The CMFB pair at
L = 3 um has less gm, which takes the CM crossover there from 476 to
354 kHz and the margin to 53.5 degrees, at a CM loop gain 3.4 dB lower.

Attempts that were not kept, each from scratch runs of `signoff sim` on a
copy of the tree with the same benches (schematic amplifier, extracted
core), are listed below.

- Tails at 20 fingers (sinks 21): 47.0 nV/rtHz at ss and 85 C and a step of
  42.2 uV/mV at ff, 1.62 V and 85 C, against 51.2 nV/rtHz and 44.9 uV/mV at
  15 fingers with the old cascodes. The step gained little more for another
  18 uW, and the closed-loop gain at ff and -40 C rose to 30.32 dB.
- Cascodes of four times the area at W/L = 32 (W = 256 um, L = 8 um,
  with 20-finger tails): the step rose to 45.4 uV/mV, because the
  longer device's lower threshold lifts the folding node. At W/L = 16 and
  with the same tails the step was 38.0 to 38.1 uV/mV for 1,024, 1,936 and
  4,096 um^2, so the area sets only the sigma.
- Cascodes of 1,936 um^2 (W = 176 um, L = 11 um) with 15-finger tails: the
  hot offset read 17.5 and 12.5 uV on the two seed sets below, but the CM
  phase margin at ff and -40 C fell to 40.7 degrees with the CMFB pair at
  L = 1 um, and to 49.8 degrees at L = 3 um. A 3.2 pF MIM capacitor on the
  cascode gate line recovered 2 degrees, and a fourth top-source finger
  (more cascode gm) 2.5 degrees at 1,024 um^2. The smaller cascodes were
  kept for their margin against the passive corners of entry 10.

The figures below come from the netlists of this entry's commit, with the
core extracted by `make extracted` and the rest of the channel on the
schematic. The figures before the change came from the same commands on
the parent commit. The change resized devices and added none, so the offset
samples are the same draws before and after. Mismatch draws follow the order of the
devices in the whole deck, so any change that adds or reorders devices, in
the bias block for example, redraws every sample, and the offset figures
must then be rerun. The noise bench gives the figures in the next table
(`signoff sim signoff/sutchoprfdet.toml noise --corner tt,slow,fast`, the
same with `--at temp=-40,85`, and `--corner fast --at vdd=1.62 --at
temp=70,85`, schematic).

============================= ============ ============
Condition (nV/rtHz)           Before       After
============================= ============ ============
tt, 1.8 V, 27 C               50.5         42.7
slow, ss, 1.62 V, 0 C         52.6         44.3
fast, ff, 1.98 V, 70 C        49.3         42.1
tt, -40 C                     44.4         37.0
tt, 85 C                      54.6         46.7
slow, -40 C                   48.5         40.4
slow, 85 C                    59.4         51.2
fast, -40 C                   40.5         33.9
fast, 85 C                    50.4         43.1
ff, 1.62 V, 70 C              51.3         43.9
ff, 1.62 V, 85 C              52.6         45.1
============================= ============ ============

The loop bench gives the next table (`signoff sim signoff/sutchoprfdet.toml
loop` with the same corners and temperatures, schematic).

============================= ============= ============= =============
Condition                     Gain (dB)     PM (deg)      CM PM (deg)
============================= ============= ============= =============
tt, 27 C, before              30.22         88.5          53.4
tt, 27 C, after               30.27         86.0          56.1
slow, 0 C, before             30.22         88.7          54.0
slow, 0 C, after              30.27         86.3          56.3
fast, 70 C, before            30.19         88.4          55.1
fast, 70 C, after             30.24         85.5          57.1
tt, -40 C, before             30.23         88.6          52.2
tt, -40 C, after              30.29         85.9          53.9
tt, 85 C, before              30.18         88.5          54.1
tt, 85 C, after               30.23         85.9          57.5
slow, -40 C, before           30.23         88.7          53.4
slow, -40 C, after            30.28         86.3          54.9
slow, 85 C, before            30.19         88.5          54.2
slow, 85 C, after             30.24         86.1          58.2
fast, -40 C, before           30.25         88.4          51.6
fast, -40 C, after            30.30         85.4          53.5
fast, 85 C, before            30.14         88.4          55.9
fast, 85 C, after             30.21         85.5          57.5
ff, 1.62 V, 70 C, before      30.15         88.5          55.0
ff, 1.62 V, 70 C, after       30.23         85.6          57.0
ff, 1.62 V, 85 C, before      30.05         88.6          55.9
ff, 1.62 V, 85 C, after       30.17         85.7          57.5
============================= ============= ============= =============

The offset bench with 30 samples gives the next table as abs(mean) +
3 sigma (`signoff sim signoff/sutchoprfdet.toml offset --samples 30 -j 3`
with `--corner tt,slow,fast`, with `--corner fast --at vdd=1.62 --at
temp=70` and `--at temp=85`, and with `--corner slow --at temp=-40`, and
the duty rows' benches `offset_duty_low offset_duty_high --corner tt
--samples 30`). Seeds 1 to 30 are those of the rows. `--seed 2` draws seeds
20001 to 20030, which no row uses. Each figure was run once, on the
extracted core with the amplifier on the schematic.

================================ ============ ============ ============
Row and condition                Seeds        Before (uV)  After (uV)
================================ ============ ============ ============
offset, tt                       1 to 30      17.3         12.2
offset, slow                     1 to 30      20.2         14.0
offset, fast                     1 to 30      20.9         14.2
offset_low_supply, ff, 70 C      1 to 30      29.6         18.9
offset_hot_low_supply, ff, 85 C  1 to 30      41.0         22.9
offset_hot_low_supply, ff, 85 C  20001-20030  29.5         16.1
offset_cold_slow, ss, -40 C      1 to 30      22.4         15.3
offset_duty_low, tt              1 to 30      19.0         14.4
offset_duty_high, tt             1 to 30      19.4         14.6
================================ ============ ============ ============

At ff, 1.62 V and 85 C the mean and sigma were +2.3 and 12.9 uV before and
+1.2 and 7.2 uV after on seeds 1 to 30, and -0.8 and 9.5 uV before and
-0.2 and 5.3 uV after on seeds 20001 to 20030. The stretch goal of 20 uV
at tt, slow and fast is met on these draws.

The video shunt's new bias (front-end notes, section 4.13) added devices to
the bias block and redrew the samples. On that final netlist the rows'
seeds read 12.0, 13.9 and 14.0 uV at tt, slow and fast, 18.7 uV at ff and
1.62 V, 22.7 uV at ff, 1.62 V and 85 C, 15.2 uV at ss and -40 C, and 14.2
and 14.4 uV at 49.9 and 50.1 % duty (`make signoff`). Seeds 20001 to 20030
at ff, 1.62 V and 85 C read 16.1 uV (`signoff sim signoff/sutchoprfdet.toml
offset --corner fast --at vdd=1.62 --at temp=85 --samples 30 --seed 2`). The cascode step bench
(`signoff sim signoff/sutchoprfdet.toml cascode_step` at the conditions
named) gives the next table.

==================== ============ ============
Condition (uV/mV)    Before       After
==================== ============ ============
tt                   22.6         22.6
slow                 22.3         21.8
fast                 27.7         26.8
tt, -40 C            23.5         23.1
slow, -40 C          23.2         22.4
fast, -40 C          23.9         24.0
ff, 1.62 V, 70 C     35.6         31.8
ff, 1.62 V, 85 C     50.8         39.6
==================== ============ ============

The power bench at tt (`signoff sim signoff/sutchoprfdet.toml power
--corner tt`, extracted core) reads 111.6 uW against 93.5 uW before. The startup rows read as before at every corner and at
-40 and 85 C, because the bias block did not change. The model without its
transient (`signoff sim signoff/sutchoprfdet.toml model_wide --corner
tt,slow,fast --at temp=-40,85 -j 3`) gives the span_wide row 26.7 to
31.8 dB against 25.2 to 29.8 dB before, lowest at slow and 85 C, with its
lower noise and offset. doc/area.py puts the amplifier at 28,700 um^2
against 20,800 um^2 before, which takes the channel's estimate from 0.178
to 0.186 mm^2.

The RF benches (sensitivity, s11 and the model's detector decks) load the
core through benches/core_fixture.inc, whose tails and folding-node
voltage copy the amplifier's. It still holds 10-finger tails and 0.284 V,
so those figures do not see this change until the fixture follows it
(15 fingers, and a folding node about 15 mV lower at tt). With the fixture
changed that way in a scratch copy, the sensitivity bench at tt read
1,879.6 V/W against 1,879.7 V/W with the present fixture (`signoff sim
signoff/sutchoprfdet.toml sensitivity --corner tt`, extracted core), and the
S11 bench read the same at tt, slow and fast and at -40 and 85 C.

The higher gm of the signal pair raises the loop's crossover from 85 to
150 kHz before to 123 to 210 kHz after over the loop table's conditions. The
channel bench at tt (`signoff sim signoff/sutchoprfdet.toml channel --corner
tt`, extracted core, run once for each netlist) reads 55,427 V/W against
52,305 V/W before. Its figure is read at 5 us from the RF-off operating
point, with part of its tail still to come, so a faster amplifier probably
accounts for much of the rise. The channel bench at slow and fast and the
model with its transistor transient were not run.

The passive corners of entry 12 were rerun for the loop and noise benches
alone (`signoff sim signoff/crossings/passives.toml loop noise --corner
slow_passives_low,fast_passives_high --samples 0`, schematic, also at -40
and 85 C). The lowest CM phase margin, at ss with resistors and capacitors
low and -40 C, reads 52.8 degrees against 49.5 before. The highest noise,
at ff with them high and 85 C, reads 48.8 nV/rtHz against 57.5 before.
