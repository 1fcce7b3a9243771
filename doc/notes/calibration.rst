=============================
Start-up offset calibration
=============================

1. Design
=========

The start-up calibration nulls the chopped channel's residual offset once,
with the RF off, and holds the result. A signed trim acts on the gates of the
two NMOS cascodes of the amplifier (spice/trim_dac.spice). The offset sensor
(spice/cal_sensor.spice) decides the sign of the mean of VOP - VON over whole
chopper periods, and cal_logic (rtl/cal_logic.sv) searches the code over its
decisions. The search itself is written once, in sutchoprfdet/calibration.py,
which the logic's testbench and the offset bench both follow.

=============  ==============================================================
Block          Function
=============  ==============================================================
trim_dac       sign and eight bits, a binary-weighted PMOS current steered
               into a 20 kOhm resistor on one cascode gate or the other
cal_sensor     offset-cancelling integrator of VOP - VON with its auto-zeroed
               comparator (sensor notes)
cal_logic      the search, its fail-safe and the sensor's sequence (logic
               notes)
=============  ==============================================================

The trim is part of the channel subcircuit. The sensor sits beside it in the
top level (spice/sutchoprfdet.spice), because the idle sensor would double
the cost of every channel transient (sensor notes, failure 10).

The residual offset is uncorrelated with the pairs' unchopped offset (design
review, finding 23), so the calibration senses the residual itself, after
chopping, and trims it where its dominant part arises. The NMOS cascodes sit
after the demodulating chopper, and a difference of their gate voltages
converts to an input offset through the same folding-node conductance as a
difference of their thresholds (amplifier notes, entry 11). A trim there
follows that term's changes with supply, temperature and corner.

2. Trim
=======

Each cascode gate is fed from the cascode bias vbnc through its own 20 kOhm
res_high_po, and a 1.8 pF MIM capacitor joins the two gates, so that above
10 kHz they stay tied as the shared net was before. A unit current of about
0.8 nA at tt comes from the bias unit through a 1:20 PMOS and NMOS division
and a PMOS diode of 64 units. Eight sources of 1 to 128 units, each one
device of 2^k fingers, are switched either to the steering node or straight
into vbnc, and the sign switch takes the steering node to the gate of xmnb
(a positive code) or of xmna. An unset bit's current still reaches vbnc, so
vbnc carries the same current at every code, and at code zero both gates
sit exactly at vbnc. A positive code raises the gate of xmnb and lowers
OUTP - OUTN.

The step that one code makes at the input is the gate step (about 16 uV at
tt) times the cascodes' conversion. Both vary, and the table gives the step
from held-phase operating points of the offset bench's circuit at nominal
devices (scratch runs with signoff's .spiceinit, codes 0 and +/-255,
extracted core, schematic trim and amplifier).

==========================  =========  ======================
Condition                   Step (uV)  Full scale (uV)
==========================  =========  ======================
tt, 27 C, 1.8 V             0.324      83
tt, 27 C, 1.62 V            0.321      82
tt, 27 C, 1.98 V            0.328      84
tt, -40 C                   0.335      85
tt, 85 C                    0.396      101
ss, 0 C, 1.62 V             0.313      80
ss, -40 C, 1.62 V           0.343      87
ff, 70 C, 1.98 V            0.456      116
ff, 70 C, 1.62 V            0.577      147
ff, 85 C, 1.62 V            0.864      220
==========================  =========  ======================

The step must stay at most 1 uV and the full scale at least 48 uV. The
cascodes' conversion rises 2.8 times from ss and 0 C to ff, 1.62 V and
85 C, which seven bits cannot cover (first failure of section 7), so the
trim has eight. The unit current is PTAT, because it comes from the
beta multiplier, and the gate step is PTAT with it. The conversion itself
changes little with temperature at tt, so a code set at 27 C reads about
4 % high at -40 C and 20 % low at 85 C against the offset it nulled. The
offset_calibrated_held rows show what that costs.

The trim and the idle sensor add 0.6 uW at tt (power bench, 111.6 uW
against 111.0 uW before).

3. Search and its noise
=======================

The channel's input noise at baseband, e_n, is 70 to 85 nV/rtHz, mostly
the detector's thermal noise and the amplifier's white noise. A decision
over T seconds carries sigma = e_n / sqrt(2 T) (design review, finding 26),
4.7 uV for six periods at tt. A plain binary search ends about one final
sigma from the null, so the search uses the decisions differently.

- Four coarse decisions of 8 periods move the code by 128, 64, 32 and 16.
- 64 walk decisions of 6 periods move it up or down by 8, clamped to
  +/-255, as a first-order delta-sigma loop around the null.
- The result is the mean of the 64 walk codes, rounded, so the walk's
  decisions are averaged and the result's error falls with the total
  integration time as one long decision's would, less the loss of a
  one-bit decision.
- A result at an end code is not applied. The code returns to zero and
  CAL_FAIL rises.

Each decision is preceded by one reset-and-compare period, and the whole
calibration takes 488 periods, 9.76 ms at 50 kHz, whatever DEC does
(logic notes, section 2). ``make search_study`` (doc/search_study.py, 2000
offsets of 8 uV sigma, one seed, run once) gives the calibrated error of
the reference search on a linear trim with a seeded Gaussian error on each
decision, as listed below.

=====================  =========  =========  ======================
e_n (nV/rtHz)          Step (uV)  Sigma      abs(mean) + 3 sigma
=====================  =========  =========  ======================
70                     0.31       0.77 uV    2.33 uV
70                     0.86       0.90 uV    2.82 uV
88                     0.31       0.93 uV    2.85 uV
88                     0.86       1.06 uV    3.30 uV
73, 160 us filter      0.32       0.74 uV    2.27 uV
=====================  =========  =========  ======================

The last line sees the channel through a first-order filter of the video
filter's time constant, with the noise integrated over each window, as the
sensor sees VOP - VON. The filter's lag does not hurt, because the walk's
mean settles where the filtered error averages to zero. The aim of 2 uV is
not reached. A one-bit decision keeps 2/pi of the information of the
mean it decides on, so 10 ms at 73 nV/rtHz leave a sigma of at least
e_n / sqrt(2 T 2/pi), about 0.65 uV, and abs(mean) + 3 sigma near 2 uV at
best. The noise sets that limit, not the trim.

4. Trim search in the offset bench
==================================

The offset bench (sutchoprfdet/offset_bench.py) runs three decks on each
mismatch sample.

1. benches/offset_search.sp: the untrimmed window of the offset bench,
   instance for instance, which the locked offset rows read. Then, with the
   clock held, the operating point at code zero, at each single-bit code of
   either sign and at code zero again, with the code's sources altered in
   place (the last must equal the first, or the run fails), and 1 nA test
   currents into VDET and VREF for the detector's source resistance.
2. benches/decision_noise.sp: .noise of the amplifier at 50 kHz from
   zero-impedance detector outputs, as the model's noise block.
3. After the search, benches/offset_period.sp at the code found: the
   same channel from its operating point, read over the one period from 30
   to 50 us, as the model's offset deck is (model notes, section 2.9).

The decision noise is e_n = sqrt(amplifier^2 + 4 k T R_source). The search
of calibration.py then runs on the linear channel offset + trim(code), with
each bit's own weight of either sign, and adds to each decision a seeded
Gaussian error of that decision's sigma. The errors of sample N are drawn
with seed 50000 + N. The calibrated window is the transistor channel again
at the code found, so the trim's nonlinearity and its interaction with the
amplifier are in the figure. The bench prints the expected residual of the
linear channel beside it, and the two agree within 0.3 uV on every sample.

The offset bench's search decides against zero, as an ideal sensor would.
The sensor_threshold bench first finds each sample's sensor threshold from
the latched decision (sensor notes, section 4), then runs the same three
decks and the same seeded search with every decision taken against that
threshold, so its calibrated residual carries the sensor's own error too.
It runs seeds 1 to 10 at tt, slow and fast.

At tt, and only at 27 C and 1.8 V, the bench then reruns the calibrated
window with the code held at -40 and 85 C and at 1.62 and 1.98 V, each from
a new header with the same seed. The rows at ff, 1.62 V and 85 C and at ss
and -40 C read the untrimmed window alone (bench offset_untrimmed). Their
calibrated figures in section 5 come from the offset bench run at those
conditions by ``signoff sim`` with ``--corner slow,fast``, in the bench's
first form, whose calibrated window was two periods long.

An offset sample costs about 11 s of CPU at tt with the held windows and
about 8 s elsewhere, against about 4 s for the untrimmed window alone. To
hold CI under its budget, the duty-cycle rows and offset_untrimmed read the
one period from 30 us (benches/offset_period.inc), as the model's offset
deck and the calibrated window do. On three duty-cycle samples at tt the
mean moved by at most 0.0015 uV against the 30 to 70 us window.

5. Results
==========

The figures below come from ``signoff sim signoff/sutchoprfdet.toml offset
--corner tt`` and ``--corner slow,fast``, each with ``--samples 30`` (seeds 1
to 30), on the extracted core with the trim and the amplifier as schematics.
The runs at tt were repeated on the final bench (one-period calibrated
window, held windows inside the offset bench) and read the same to the
digits given. Offsets are abs(mean) + 3 sigma
in uV, and the step and full scale are the least and greatest sample.

===================  =========  ==========  ==========  ==========
Condition            Untrimmed  Calibrated  Step max    Range min
===================  =========  ==========  ==========  ==========
tt                   11.1       2.67        0.344       78.0
ss, 0 C, 1.62 V      13.3       2.35        0.331       75.5
ff, 70 C, 1.98 V     13.9       2.82        0.483       106.8
ff, 70 C, 1.62 V     20.2       3.08        0.624       129.0
ss, -40 C, 1.62 V    14.6       2.44        0.363       82.7
ff, 85 C, 1.62 V     27.9       3.13        0.957       182.0
===================  =========  ==========  ==========  ==========

No search ended at an end code. With each sample's own sensor threshold
(sensor_threshold bench, seeds 1 to 10, sensor schematic) the calibrated
residual reads 3.20, 2.94 and 2.90 uV at tt, slow and fast, against 13.7,
18.1 and 16.7 uV untrimmed for the same samples, and no search ended at an
end code. With the code found at 27 C and 1.8 V held, the tt samples read
as listed below (limit 10 uV).

===================  =========================
Condition            abs(mean) + 3 sigma (uV)
===================  =========================
27 C, 1.8 V          2.67
-40 C                2.73
85 C                 3.53
1.62 V               4.67
1.98 V               3.06
===================  =========================

The locked rows read the untrimmed window at code zero. The offset at tt
reads 11.1 uV against 13.9 uV before the trim and the sensor were added, and
at ff, 1.62 V and 85 C 27.9 uV against 22.7 uV. At nominal devices it did not
move (0.044 uV), so the change is most likely in the draws themselves, whose
sequence the added devices alter. This was not separated further.

6. Model
========

The model bench takes the trim's weights from its own held-phase run at
nominal devices (benches/model/trim.sp), runs the same seeded search on its
30 offset samples with the decision noise of its own noise and detector
blocks, and gives the span with the calibrated residual. At tt it reads
2.08 uV at -40 C and 2.54 uV at 85 C (model_wide), and the span grows from
27.7 to 32.6 dB and from 30.8 to 35.6 dB there.

7. Design failures
==================

1. A first trim of sign and seven bits, with a step of 0.70 uV at tt,
   read 2.16 uV a step at ff, 1.62 V and 85 C. To keep the step under
   1 uV there, the range at ss and 0 C would fall below 48 uV, because the
   cascodes' conversion changes 2.8 times between the two. The trim got an
   eighth bit and a step of 0.32 uV at tt.
2. A 32 um PMOS for the unit current's division has no model in the kit
   ("could not find a valid modelname"). Two 16 um devices in series stand
   for it.
3. A .noise analysis after the offset window read nothing ("no data saved
   for Noise analysis", then a misleading convergence message), because
   the deck's .save list held node voltages only. The decision noise now
   comes from its own deck.
4. The sensor's first cut, on OUTP and OUTN, read 7.37 uV against its limit
   of 1 uV. Its spread did not fall with the chopper wave, so the wave was
   not its only cause. The cause was the charge that the output swap carries
   between the integrating capacitors at the peaks of the sensor's own
   offset ramp. The sensor now reads VOP and VON, where the wave is about 30
   times smaller, and swaps in the order 0 1 1 0 (sensor notes, failures 5
   to 8).
