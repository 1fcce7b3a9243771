=======================
Channel model
=======================

1. Design
=========

sutchoprfdet/model.py holds the channel's error and noise equations, one
function a quantity, and sutchoprfdet/model_bench.py runs the block decks in
benches/model/ through the sign-off header and netlist of the corner, so
every parameter comes from the extracted core and the schematic of the other
blocks at that corner. The blocks and what they give are listed below.

============ ===================================================== ========
Deck         Parameters                                            Time
============ ===================================================== ========
detector     RF amplitude per root watt at both drains, gate       2 s
             coupling, DC law along the coupling, video network,
             RV, source resistance, switched gate capacitance
offset       OUTP - OUTN over 60 us at seeds 7001 to 7030:         30 x 2 s
             residual offset and chopper ripple
clip         DC sweep of the channel in each held clock phase at   37 s
             the seed of largest ripple: gain, clip input and
             ripple of a 3 sigma part
noise        .noise at 50 kHz from zero-impedance detector         1 s
             outputs, video response, VOP source resistance
transient    -35 dBm on the extracted core, 6 us at 20 ps with     118 s
             the source prewarped, as the sensitivity bench
============ ===================================================== ========

The times are those of one model run at the slow corner, read from its run
folders, except those of the offset and transient decks, which are from the
tt runs of sections 2.8 and 2.9.

The detected voltage is the shift at which the device's own DC current
along its gate-drain coupling averages to zero over an RF cycle, with the
current drawn as a cubic spline through a 0.5 mV sweep from -300 to 300 mV.
Its small-signal limit is the quasi-static law of the design review, finding
14, and for an exponential device it is the modified Bessel function law
(pytest cases).

The video shunt between VDET and VREF loads the excited drain, so the
detector deck also sweeps a copy of the DC network behind that drain: its
isolation resistor, the shunt with its gate at the bias block's VSH, the
twin's isolation resistor and the twin. The sweep gives the current drawn
from the drain and the voltage across the shunt, both as splines over the
same -300 to 300 mV. The shift under RF then solves

    mean over theta of I(V0 + A cos theta) + In(V0) = 0

and VREF - VDET is minus the shunt's voltage at V0. For small signals this
is the open-circuit law times s' g / (g + gn), with gn the network's
conductance and s' the slope of the shunt's voltage (the model bench prints
it as shunt_attenuation). The twin's RF pick-up, about 1 % of the excited
amplitude, takes that small-signal factor instead of a loaded solution of
its own. A pytest case holds the copy's sizes equal to the detector's. The
load of the input chopper and the detector's noise take the differential
source resistance at VREF - VDET, read with 1 nA between the two, in place
of 2 (RV + Riso).

The drift bench (`python3 -m sutchoprfdet.drift_bench`) runs the detector
deck at -40, 0, 27, 70 and 85 C, each with the header's .temp changed, and
prints the error of gamma(T) against 27 C at -40 and -25 dBm. Its
transient mode runs the sensitivity bench's transient at -40, 27 and 85 C in
one deck (front-end notes, section 4.11) beside the same law, and prints
their difference.

The span's top is the lower of that law's 1 dB point and the power at which
G times the loaded detected voltage plus the ripple reaches the clip level.
The clip level is the output at which the held-phase transfer falls 1 %
under its small-signal line, in the phase that clips first.
A 1 % criterion was chosen over 1 dB so that the amplifier spends almost
none of the span's 1 dB.

Ripple and clip level are those of a 3 sigma part. The unchopped offset of
each of the 30 seeds is its chopper ripple over G, and the 3 sigma ripple is
abs(mean) + 3 sigma of the 30 ripples. The clip deck sweeps the seed of
largest ripple from -150 nA to 1 uA drawn from VDET. Because a pair offset
adds to the input of a held phase with the phase's sign, each phase is read
from an input shifted by the difference between the 3 sigma offset and the
seed's own, and both signs of the 3 sigma offset are taken. The sign whose
higher phase clips first gives the clip level. The bench fails when a shifted
start falls outside the sweep. Taking the full 3 sigma magnitude for both
signs is pessimistic by abs(mean), which is small against the spread.

2. Findings
===========

2.1 The quasi_static bench could not run on the extracted core
--------------------------------------------------------------

The quasi_static bench probed the schematic's node names
(xcore.xdet.da), which the extracted core calls xcore.xdet_da, so it failed
once the configuration gave it the extracted core. No row used it, so
`signoff run` never showed it. Its AC and DC runs moved into the model's
detector deck, which names the extracted nodes, and the bench was removed.

2.2 The exponential law compressed early
-----------------------------------------

The first model used the closed-form Bessel law with a and b taken from the
device's curvature over its conductance and a - b = 1/VT. Over +/- 50 mV the
device's DC current departs from that two-exponential form by up to 4.3 %
(law_fit_error_pct, every corner). At tt that law read the detected voltage
2.5 % high at -35 dBm and 2.3 % and 5.7 % low at -25 and -20 dBm against
settled transients of the extracted core, so its 1 dB point lay about 1 dB
below the transistors'. The law now solves the zero-current condition on the
device's simulated DC current itself, which reads within 0.11 dB of the same
transients from -45 to -15 dBm (make span, doc/span.csv) and puts the top at
-19.4 dBm at tt.

2.3 Clip level under the diode at slow and fast
-----------------------------------------------

At ss, 1.62 V and 0 C the clip level is 597 mV at OUTP - OUTN with 43 mV of
ripple at the worst of the ten seeds, so the clip sets the top at -20.4 dBm,
0.9 dB under the diode's 1 dB point. At fast it sets it 0.5 dB under. The
span is 30.5 dB at slow, 8.5 dB over its limit. A larger unchopped offset or
a lower supply would lower it further, and the temperature sweep shows the
slow corner's span at its lowest at 70 C, where the followers lose swing.

2.4 Channel area over its budget
--------------------------------

doc/area.py estimates the channel at 0.164 mm^2 without the coil and pads,
over the 0.15 mm^2 of the architecture's area budget. The video filter's
50 pF MIM array and its 3.15 MOhm of res_high_po take 0.055 mm^2, and the
divider 0.028 mm^2, both at the drawn core's routing factor of 4.1, which a
dense resistor array would not need. The estimate is recorded as it is,
since only a layout of those blocks can settle it.

2.5 Ripple and clip level of a 1 sigma part
-------------------------------------------

The ripple and clip level of section 2.3 were read at the worst of ten
seeds, whose unchopped offsets spread less than those of 30 samples, so they
described about a 1 sigma part (design review, finding 22). The model now
takes them at abs(mean) + 3 sigma of the unchopped offsets of 30 seeds, as
section 1 describes. The spread of ten seeds understates it. At slow the
first ten give a 3 sigma ripple of 83.7 mV against 102.9 mV from all 30.

The table lists the figures before and after, from the model on the
extracted core. Before is the previous model bench with ten seeds, run as
`signoff sim signoff/sweeps/sweeps.toml model_law --corner tt` and
`signoff sim signoff/sutchoprfdet.toml model --corner slow`, with fast from
the sign-off run of the datasheet. After is
`signoff sim signoff/sutchoprfdet.toml model --corner tt` and `--corner slow`,
and `signoff sim signoff/sweeps/sweeps.toml model_law --corner fast`
(model_law was the model without its transient, now the bench
model_wide). These runs are of the core before the video shunt was added.

======================================= ============= ============= =============
Figure                                  tt            slow          fast
======================================= ============= ============= =============
Ripple at OUTP - OUTN, before (mV)      43.3          43.0          43.4
Ripple at OUTP - OUTN, 3 sigma (mV)     105.4         107.7         102.8
Clip level, before (mV)                 794           597           823
Clip level, 3 sigma (mV)                757           543           855
Span top, before (dBm)                  -19.4 diode   -20.4 clip    -19.2 clip
Span top, 3 sigma (dBm)                 -20.0 clip    -21.7 clip    -19.4 clip
Span, before (dB)                       31.9          30.5          31.1
Span, 3 sigma (dB)                      31.6          29.4          31.4
======================================= ============= ============= =============

The 3 sigma unchopped offset is 3.2 mV at every corner. At slow the clip now
sets the top 2.2 dB under the diode's 1 dB point and the span is 29.4 dB,
7.4 dB over its limit. The floors moved as well (-51.6, -51.1 and -50.8 dBm),
because the residual offset is now that of 30 seeds (13.8, 14.6 and 17.1 uV).
`make temperature` has since been rerun with the 3 sigma clip on the
compensated core (datasheet, section 8).

The 20 added offset decks cost CPU time. At slow the model bench took
600.8 s of CPU against 526.6 s before (/usr/bin/time), about 3.3 s a seed
and 5 s for the longer clip sweep.

2.6 The clip sweep ends short at fast and -40 C
-----------------------------------------------

The model run of `make temperature` at fast and -40 C stops in the clip
block: the held-phase transfer does not fall 1 % short of its line within
the 23.1 mV of VREF - VDET that the sweep reaches. The deck pushes -150 to
600 nA into VDET, and when cold the video shunt divides VREF - VDET more
(0.565 at fast and -40 C against 0.769 at 27 C), so the same current gives
less input. The clip input of a 3 sigma part is already 21.1 mV at fast and
0 C, and the loop bench on the schematic puts the clip input at 23.9 mV at
fast and -40 C, just beyond the end of the sweep.

The current sweep of the clip deck now runs to 1 uA at the same 5 nA step,
so that the points below 600 nA and every figure found there stay the same.

2.7 The loaded law compresses early
-----------------------------------

With the video shunt in place, `make span` reads the model's detected voltage
at tt 0.07 dB under the extracted transistors at -45 and -35 dBm, and 0.19,
0.38 and 0.47 dB under them at -25, -20 and -15 dBm. Before the shunt the
two agreed within 0.11 dB up to -15 dBm. The law takes the gate along the
coupling for the whole drain voltage, the DC shift included, while the
gate's DC sits at VGB through its 1.2 MOhm resistor. An open drain settles
where the current averages to zero, which the device's scale does not move,
but the loaded drain balances the device's current against the network's,
so a gate held 15 to 20 mV too low at -20 dBm lowers the device's
conductance and divides the detected voltage further. This is the most
likely cause and has not been run to confirm. The fix is a law tabulated
over the DC shift as well, with the gate following only the RF part. Until
then the model's span top is on the safe side, and the drift rows at
-25 dBm carry the change of this error with temperature, which the
drift_transient bench checks only at -40 dBm (0.054 dB).

The sign above is wrong. The model's detected voltage lay 0.066 dB above the
transistors' at -35 dBm in that run (598.3 against 593.7 uV in doc/span.csv
of that time) and below them near the top. With the present compensation
(front-end notes, section 4.13), whose shunt divides more, `make span` reads
the model 0.06 dB above the transistors at -45 and -35 dBm and 0.24, 0.49
and 0.61 dB under them at -25, -20 and -15 dBm (extracted core at tt, 10 us
at 10 ps), so the early compression grew with the shunt's share of the
network.

2.8 Short transient
-------------------

The model's transient now runs the short form of the sensitivity bench, 6 us
at 20 ps with the source prewarped (front-end notes, section 4.12), and
`--at rf_long=1` selects the 10 us, 10 ps form for the datasheet
(`make rf_long`). Because the transient's error moves the agreement figure
directly, both forms were run through the whole model bench on the extracted
core, with `/usr/bin/time -v signoff sim signoff/sutchoprfdet.toml model
--corner tt --out build/model_tt`, the same with `--corner fast`, where the
agreement has its least margin, and each once more with `--at rf_long=1`.
The table below gives the transient's figures and the CPU (user and system
time) of each run.

============================ =========== =========== =========== ===========
Figure                       tt, long    tt, short   fast, long  fast, short
============================ =========== =========== =========== ===========
detected, transistors (uV)   593.73      595.96      677.93      679.58
unsettled share (%)          0.67        1.65        0.34        1.04
agreement (dB)               0.0662      0.0337      0.1751      0.1540
CPU of the model bench (s)   541.6       255.7       548.8       265.5
============================ =========== =========== =========== ===========

The short form reads the detected voltage 0.38 % higher at tt and 0.24 %
higher at fast, which lowers the agreement by 0.033 and 0.021 dB. Most of
that is the long form's own error of 0.29 % at its 10 ps step, which
prewarping removes, and the rest is the tail estimate at 6 us, which moves
by about 0.1 % of the figure with nanovolts in its window means. The scratch
runs p10 and p20w of the front-end notes give the same at -35 dBm
(+0.33 %). That is a fifteenth of the row's 0.5 dB. The model's detected
voltage and every figure outside the transient are the same in both forms.
The short form saves 286 s of CPU a model run at tt and 283 s at fast.

2.9 Offset decks of 60 us
-------------------------

The model takes each seed's mean over whole periods from 30 us and its
ripple over the periods that start at a multiple of 20 us after 30 us. Over
70 us, as in the offset bench, that is a mean over 30 to 70 us and a ripple
from 40 to 60 us. The model's offset deck now stops at 60 us, so the mean
covers 30 to 50 us and the ripple is unchanged, and it saves OUTP and OUTN
alone, since the model never read VOP - VON.

The 30 seeds of the tt model run were rerun in both forms in a scratch
folder, each from its own header, alternating the two decks seed by seed
with one ngspice run at a time. The 70 us deck took 69.1 s of CPU and the
60 us deck 61.2 s, 0.26 s a seed. No seed's mean moved by more than
0.004 uV at the input, and no ripple moved. The second period of the 70 us
records (50 to 70 us) differed from the first by at most 0.008 uV at tt,
0.021 uV at slow and -40 C, and 0.006 uV at fast and 70 C, so the channel
is settled from 30 us at each. The model's figures from `signoff sim
signoff/sutchoprfdet.toml model --corner tt` and `model_wide --corner slow
--at temp=-40`, before and after the change, are below.

============================== =========== =========== ============ ============
Figure                         tt, 70 us   tt, 60 us   slow, -40 C, slow, -40 C,
                                                       70 us        60 us
============================== =========== =========== ============ ============
offset_model_uv                17.2638     17.2645     21.9652      21.9635
ripple_transient_3sigma_mv     105.909     105.909     104.946      104.946
clip_level_3sigma_mv           780.047     780.047     646.632      646.632
floor_dbm                      -49.7190    -49.7189    -48.2913     -48.2916
span_db                        29.3356     29.3355     26.1307      26.1310
============================== =========== =========== ============ ============

The offset moves by under 0.002 uV, the floor by under 0.001 dB, and the
ripple and clip level not at all. The model and model_wide rows run nine
model benches in CI (three corners, and two temperatures at each for
model_wide), so the change saves about 70 s of CPU there.

2.10 The clip sweep ends short when cold
----------------------------------------

With the stronger video shunt of the present compensation (front-end notes,
section 4.13), the clip deck's current of 1 uA drawn from VDET no longer
reached the amplifier's clip at -40 C. The shunt's conductance grows
exponentially as VDET falls, so VREF - VDET stopped near 24 mV, and the
model bench failed at tt and fast at -40 C with "expected the transfer to
compress by 0.01 within 0.0247145 V of input" (`make signoff`). The sweep
now runs to 2 uA in the same 5 nA steps. `signoff sim
signoff/sutchoprfdet.toml model_wide --corner tt,fast --at temp=-40` then
read clip inputs of 20.5 and 19.5 mV for a 3 sigma part and spans of 27.3 dB
at both, the top set by the diode. Those two runs took about 270 s of CPU
each, against about 250 s for a model_wide run in the last CI.

2.11 Drift at -25 dBm on transistors
------------------------------------

make temperature runs the drift transient at -25 dBm as well (bench
drift_transient_25dbm, 6 us at 20 ps at -40, 27 and 85 C in one deck,
extracted core at tt). Its drift against its own 27 C pass and the model's
drift at the same power, from the same bench's detector block runs, are
below.

============== ============= ============ ============
Power          Figure        -40 C (dB)   85 C (dB)
============== ============= ============ ============
-40 dBm        transistors   +0.09        -0.33
-40 dBm        model         +0.03        -0.29
-25 dBm        transistors   -0.07        -0.24
-25 dBm        model         -0.21        -0.17
============== ============= ============ ============

At -25 dBm the model's law reads the cold end 0.135 dB lower and the hot end
0.073 dB higher than the transistors. The drift row's worst point at fast
(-25 dBm, -40 C, -0.31 dB from the model) is therefore likely smaller on
transistors, while the hot end at -25 dBm is likely larger by about
0.07 dB. The early compression of the loaded law (section 2.7) grows when
cold, which fits the cold end's difference. The first run of this bench read
at -40 dBm, because the deck's own prf_dbm overrode the one that the bench
passed. The deck no longer sets it.
