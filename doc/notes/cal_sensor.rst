===========================
Calibration offset sensor
===========================

1. Design
=========

The sensor decides the sign of the mean of VOP - VON, the video filter's
outputs, over n whole chopper periods. The filter passes the DC mean and
cuts the chopper square wave of the channel to a triangle of about 1/30 of
its size (+/-3 mV for the +/-100 mV wave of a 3 sigma part). A
transconductor drives two integrating capacitors, and its input and its
output are swapped together between periods, so its own offset integrates
with both signs and cancels over the window. A two-stage comparator with
input offset storage reads the held integrator, and a latch holds the
decision. The inputs keep the port names OUTP and OUTN and load the filter
with gates and small symmetric switches only (well under its 10 pF limit).
The sensor sits beside the channel in the top level (spice/sutchoprfdet.spice),
not inside the channel subcircuit, for the reason given in failure 10.

The transconductor is a PMOS pair (nfet_01v8_lvt would not fit the 0.34 to
0.47 V input common mode) of pfet_01v8_lvt W = 8 um, L = 2 um with a
res_high_po of 100 kOhm between its two 1.2 uA tails, which sets gm near
4.5 uS. The pair's area sets much of the integrator's swing, and with it the
residual of section 5 (failure 13). The pair folds into NMOS cascodes of a
quarter unit (0.24 uA) with PMOS cascoded sources on top. Gate sensing sets the output common mode to
the cascode bias node (about 0.88 V), so the CMFB does not load the
differential output. The NMOS cascodes are gain-boosted by one nfet_01v8_lvt
a side. The integrating capacitors are cap_mim_m3_1 of 70 x 70 um (9.8 pF)
from each side to VSS. The swing is set by the transconductor's own offset
and reaches 0.21 V in the worst of 30 mismatch samples at tt.

The comparator has two single-ended OTA stages (nfet_01v8_lvt pairs, PMOS
mirrors, 1.2 uA each). The first stage sees the integrator through 0.5 pF
capacitors and is closed to unity gain while the integrator is reset. The
second stage is coupled through 0.5 pF and auto-zeroed at the same time.
The outer plates of the first stage's capacitors connect to the integrating
capacitors only while the latch is open or the comparator auto-zeroes
(LE or AZ). Through integration both plates sit on vbnc, the reset level of
the integrator, so P1, N1 and O1 stay at their auto-zero values however far
the integrator swings, and the off auto-zero switches have almost no voltage
across them to leak through (failure 11).

The latch is transparent while RST and CLK are high and a copy of CLK
delayed by about 15 ns (a res_high_po of 100 kOhm into 0.2 pF) is also high,
which keeps it shut in the few nanoseconds that RST outlasts the clock edge
ending its period. It is a static latch written through a transmission
gate, with a weak keeper (L = 2 um) that is always on, so QB is held through
the edges of LE and LEB whatever their skew (failure 12). Its input buffer
is a NAND of O2, RST and the delayed clock, so it draws no crowbar current
while O2 rests near its trip point, and it lets go of O2 15 ns after the
latch has closed. The reset and the auto-zero run while RST is high and
both clocks are low, so they start after the latch has closed and end at
the rising clock, before INTEG rises.

The control inputs are used as follows.

=========  =================================================================
Signal     Use in the sensor
=========  =================================================================
en         powers the local bias copy of vbp and gates CLK; low holds DEC low
rst        compare in the first half of the period, then reset and auto-zero
integ      connects the transconductor to the capacitors and holds the
           comparator's plates on vbnc, otherwise the transconductor's
           outputs are held on a 0.4 pF node for the CMFB
swap       swaps the input and the output switches through gates of one
           form and equal loads
clk        latch window, reset window and the delayed clock
=========  =================================================================

Every bias branch is a mirror of one vbp copy that has a PMOS power switch
in its source, and every mirror rail has a pull to its off state, so EN low
leaves no bias current. All logic is static CMOS.

2. Swap pattern
===============

The sensor needs SWAP to follow the pattern below within each integration
window, where k is the period's index in the window (0 for the first
period). SWAP is bit 0 of k exclusive-or bit 1 of k, which cal_logic forms
from its period counter on rising CLK edges.

======  ====================  ==============================
n       SWAP for k = 0..n-1   Ramp peaks met by the swaps
======  ====================  ==============================
8       0 1 1 0 0 1 1 0       +Y, -Y, +Y, -Y (cancel)
6       0 1 1 0 0 1           +Y, -Y, +Y (one peak left)
======  ====================  ==============================

A SWAP that toggled at every edge (0 1 0 1 0 1) would meet three peaks of
one sign (section 6, entry 6). No window of 6 periods with
three straight and three crossed periods can meet the peaks with a zero sum,
because the sum is always odd. The testbench runs the n = 6 pattern. The
n = 8 pattern was not simulated.

3. Sensor error testbench
=========================

The sensor_error testbench drives OUTP and OUTN through 7.5 kOhm from the
channel's output common mode (0.342 V at the low supply, 0.472 V at the high
supply, 0.432 V otherwise) with a 50 kHz wave of +/-100 mV, 100 ns edges and
20 ns after CLK. The video filter cell sits between them and the sensor. A
second filter, driven from the same sources and left unloaded, gives the
input mean without the sensor's kickback. The sources start at the
triangle's low peak for a 160 us filter, so the start transient is small at
tt. It is larger at the other corners, where the filter's time constant
differs.

Two decisions of six periods each are run, with a DC step of 1 mV at
OUTP - OUTN in the reset period between them. The mean of the unloaded
filter's output over each window (measured in the deck) and the held
integrator at each compare give the gain. The first stage's input just
before the first compare, against its value at the end of auto-zero, gives
the comparator's trip point, so any drift of the stored offset is in it.
The coupling of the input capacitors comes from the step of the first
stage's input when the plates take the second window's large held value.
The error is the window mean at which the decision would change, divided by
31.667, so the filter's start transient and the partial step cancel. The
deck stops with an error when the coupling, the integrator gain or the
window means are out of range. dec_agrees checks the latched decision
against the computed threshold wherever the first window's mean lies more
than 0.1 uV (channel input) from it. One sample takes about 12 s of CPU.

This figure extrapolates the first stage's trip from the first window's
mean, and it does not read the latched decision. Its row stays at tt, where
that mean lies within 0.2 uV of the threshold. At fast the filter's start
transient puts it 13 uV away, and on nominal devices the deck reads
+0.35 uV where the latched decision flips at -0.16 uV (section 4).

4. Decision threshold testbench
===============================

The sensor_threshold bench (sutchoprfdet/sensor_bench.py) finds the input at
which the latched DEC changes. Each run of benches/sensor_decision.sp is one
walk decision as cal_logic drives it: a reset period, six integrating
periods with SWAP 0 1 1 0 0 1 and the compare, with DEC read 5 ns before the
rising edge that samples it. The input is the same +/-100 mV wave through
7.5 kOhm and the video filter, plus a DC difference that the filter holds in
its operating point. The wave starts half a half-period before its first
edge with the filter's capacitor at the DC alone, where the periodic steady
state crosses its mean for any time constant, so the first window carries
no start transient. The decision is judged on the window mean of an
unloaded filter copy.

The bench brackets the flip to 0.2 uV at the channel input. The held
integrator's zero, a line through the two runs nearest it, places the
probes just either side of it. Where the decision disagrees with the
integrator (a comparator trip off the integrator's zero, a latch that loses
its state), the probes step out from the end of the bracket nearest the
guide, doubling, and then bisect, so a broken comparator or latch is still
bracketed by its own decisions. Twenty runs at most, and the bench fails
without a bracket. Mended sensors need two to four runs. Each run also
reports the drift of P1 - N1 against the integrator between auto-zero and
compare, the span of Q through the half period in which DEC must hold, and
the integrator's swing.

The same sample then runs the offset bench's untrimmed window, trim weights
and decision noise (calibration notes, section 4), searches the code with
each decision taken against this sample's threshold, and runs the channel
window again at the code found. One sample takes about 47 s of CPU.

5. Results
==========

The single runs below were made with
``signoff sim signoff/sutchoprfdet.toml sensor_error --samples 0`` on the
schematic at each corner (tt at -40 C and 85 C with ``--at temp=``).

==================  ======  ======  ======  =======  =======
Figure              tt      slow    fast    tt -40   tt 85
==================  ======  ======  ======  =======  =======
error_uv            -0.125  -0.188  0.346   -0.090   -0.156
gain_mv_per_uv      -2.99   -2.40   -3.88   -3.04    -2.97
window_mean_uv      -4.2    -375    422     51       -68
step_seen_uv        362     503     140     337      389
input_kick_uv       5.4     4.4     7.1     5.0      5.7
swing_mv            38      30      74      42       35
active_ua           11.1    8.6     15.1    9.1      12.8
reset_ua            11.2    8.6     15.0    9.1      12.8
idle_current_na     14      13      202     19       55
dec_agrees          1       1       1       1        1
==================  ======  ======  ======  =======  =======

input_kick_uv is the largest window mean of the loaded minus the unloaded
VOP - VON (at the filter, not referred to the channel input). It is inside
the error, because the error is referred to the unloaded copy. active_ua is
the supply averaged over the first window, reset_ua over the reset period
after it, and the two agree within 2 %. The idle sensor moved VOP - VON by
under 1 uV at the filter (0.03 uV at the channel input) in every sample
(idle_kick_uv).

With 30 mismatch samples at tt (seeds 1 to 30, ``-j 3``) the results were
as follows.

==================  ========  ========  ========  ========
Figure              mean      sigma     min       max
==================  ========  ========  ========  ========
error_uv            -0.060    0.220     -0.711    0.365
swing_mv            87        48        34        215
active_ua           11.12     0.41      10.07     11.82
idle_current_na     14.3      1.6       11.0      16.9
==================  ========  ========  ========  ========

The absolute mean plus 3 sigma is 0.720 uV against the row's 1 uV.
dec_agrees read 1 in every sample.

The sensor_threshold bench gave the thresholds below, from ``signoff sim
signoff/sutchoprfdet.toml sensor_threshold`` (seeds 1 to 10 at each corner),
with the sensor as a schematic and the channel on the extracted core. The
thresholds are in uV at the channel input. The calibrated residual is the
channel's after a search against each sample's own threshold, and the
untrimmed offset is that of the same ten samples.

===============================  ======  ======  ======
Figure                           tt      slow    fast
===============================  ======  ======  ======
Threshold, abs(mean) + 3 sigma   0.55    0.56    0.64
Threshold, mean                  -0.07   -0.06   -0.11
Threshold, sigma                 0.16    0.17    0.18
Threshold, least and greatest    -0.29,  -0.27,  -0.33,
                                 0.25    0.26    0.27
Calibrated residual (uV)         3.20    2.94    2.90
Untrimmed offset (uV)            13.7    18.1    16.7
P1 - N1 drift, greatest (mV)     0.11    0.05    0.34
Runs a sample                    2 to 3  2 to 3  4
===============================  ======  ======  ======

The drift is at the compare, so it holds the first stage's coupling error
on the small held value near the threshold as well as any leakage. Q held
its level through every half period in which DEC must hold (its span stayed
under 1e-5 of the supply).

The same bench was run once outside CI at the crossings, five samples each
(``--corner slow --at temp=-40`` and ``--corner fast --at vdd=1.62 --at
temp=85``). At ss, -40 C and 1.62 V the thresholds lay between -0.26 and
+0.26 uV (0.61 uV abs(mean) + 3 sigma) and the calibrated residual read
2.83 uV against 11.4 uV untrimmed. At ff, 85 C and 1.62 V they lay between
-0.35 and -0.11 uV (0.47 uV), and the calibrated residual read 3.66 uV
against 22.8 uV.

The planted fault (tests/faults/sensor_swap_stuck.patch) was applied to a
copy of the project and run with 30 samples at tt on the sensor_error
testbench. It read -1903 to +614 uV (absolute mean plus 3 sigma 1328 uV),
and the row failed.

6. Design failures
==================

1. The first integrator leaked through about 190 MOhm a side (the folding
   sinks sat at the edge of saturation), and the leak weighs the two halves
   of each period unequally. It read 7.9 uV at tt. The branch currents were
   cut to a quarter unit and the NMOS cascodes gain-boosted, which gives
   about 37 GOhm a side in an operating-point check with 2 pA injected.
2. A mirror from a W = 8 um diode into W = 2 um devices was off by 60 %,
   because the kit's models are binned by width. The diodes are now four
   fingers of the unit width.
3. A 0.2 pF capacitor on each transconductor output, placed for the CMFB
   in hold, carried the switch drop across the swap into the integrator at
   every period. The hold node with its own capacitor replaced it and the
   error fell from -1.2 to -0.75 uV.
4. The remaining tt error (-0.1 mV at the integrator for each swap) is the
   transconductor's own delay. For a delay t_d, every swap integrates
   2 gm A t_d with the wrong sign, and every swap meets the chopper wave at
   the same sign, so the terms add. With n = 6 the error is about
   2 A t_d (n - 1) / (n T G), 0.66 uV for t_d = 2.5 ns. A gate filter on the
   pair made this much worse (20 uV), as the formula predicts. It is not
   fixed. Swaps placed alternately at rising and falling clock edges (for
   n = 6, after 0.5, 2, 3.5 and 5 periods) would keep equal straight and
   crossed time and cancel it to first order.
5. The spread with mismatch (2.07 uV sigma) is not yet explained. It is
   not the low-side headroom of the cascodes (a lower boost gate voltage
   left it unchanged) nor the comparator (94 uV sigma at the integrator,
   0.13 uV at the input).
6. The spread of entry 5 is the transconductor's output capacitance carried
   across the output swap. The offset (mostly the current mismatch of the
   tails and folding sinks, near 30 mV sigma at the input with 800 kOhm of
   degeneration) ramps the integrator by up to 0.28 V in a period. At every
   swap each output node, about 20 fF, moves from one capacitor to the
   other and pulls y towards zero by 2 C_o / C of its value. Under
   0 1 0 1 0 1 the three swaps that meet a ramp peak all do so at one sign,
   which gives an error near (C_o / C) Vos. With mismatch zeroed, 10 mV of
   delvto on one tail moved the error by 2.1 uV, and 50 fF added on each
   output raised that to 7.5 uV. The swap pattern of section 2 and a
   degeneration of 100 kOhm fixed it. The pattern leaves one peak instead
   of three, and the larger gm (allowed because the filter cuts the wave)
   lowers the input-referred current offset about four times. Sigma fell
   from 2.07 to 0.29 uV. The residual still follows the swing. Smaller
   CMFB sense devices and 50 kOhm of degeneration left it unchanged in
   eight samples, so it was not pursued further.
7. Behind the filter the wave error of entry 4 falls with the triangle's
   size. The mean error at tt went from -0.80 to -0.08 uV.
8. The filter's start transient at the fast corner (0.42 mV in the first
   window) outweighed the part of the 0.32 mV step seen in the second
   window, so the means came out in the wrong order. The step was raised to 1 mV, still
   31.6 uV at the channel input.
9. dec_agrees read 0 in 3 of 30 samples whose mean lay under 0.05 uV from
   the computed threshold, because that threshold is taken from the first
   stage alone. Such samples are no longer judged.
10. Inside the channel subcircuit the idle sensor's 159 MOSFETs doubled the
    cost of every channel transient (the offset window took 5.9 s of
    analysis against 2.3 s, at the same 2,163 time points), and a sign-off
    run of the whole configuration rose to about 21,000 s of summed run
    time. The sensor moved to the top level, beside the channel. Idle, it
    moves VOP - VON by under 1 uV (0.03 uV at the channel input), so the
    channel's own benches run without it, and the power bench runs the top
    level with the sensor idle.
11. On mismatch samples at ff, 1.98 V and 70 C the latched decision flipped
    up to 25 uV (channel input) from zero, 32 uV abs(mean) + 3 sigma over
    ten samples, so the search nulled each part at its sensor's threshold
    and left 32 uV against 16.7 uV untrimmed. The first stage was open loop
    through the 120 us of integration with its plates on the integrating
    capacitors, so O1 swung from rail to rail with the integrator while the
    off auto-zero switches (0.42/0.15 um) held P1 and N1. Their leakage
    moved P1 - N1 by up to 88 mV against CA - CB over one decision. The
    sensor_error deck missed it, because it took the first stage's coupling
    from the same window in which the storage drifted. The plates now sit on
    vbnc through integration (section 1), and the drift at the compare is
    under 0.35 mV at tt, slow and fast.
12. A run on a sample whose DEC stayed high from -80 to +40 uV showed the
    latch losing a low decision as it closed. LE fell while LEB was still
    rising, LE's edge pulled the node between the two NMOS of the clocked
    inverter below ground, and QB fell far enough for the hold loop to
    regenerate to Q = 1 before DEC was sampled. That sample is not among
    the ten of the bench, where the drift of entry 11 dominated. The latch
    is now a static latch with a transmission gate and an always-on keeper
    (section 1), and Q holds through every half period of the bench.
13. With entries 11 and 12 mended, the thresholds from the latched decision
    read 0.96, 1.11 and 1.07 uV (abs(mean) + 3 sigma of ten samples at tt,
    slow and fast) against the sensor's budget of 1 uV. The three samples
    with the largest integrator swing held the largest thresholds at every
    corner. In scratch runs on the same seeds at tt, halving the mismatch of
    the pair alone (the kit's mult parameter, which scales the draws and not
    the current) gave 0.52 uV, and halving that of the tails, sinks and top
    sources gave 0.52 uV too. Those current sources at four times their area
    as W = 4, L = 8 devices broke the folding's current balance, because
    their current fell 25 % against the W = 2, L = 4 references, so they
    were left as they were. The pair is now W = 8, L = 2 um instead of 4 by
    1 um, which gives the figures of section 5.
14. The threshold bench's first search widened from its first probe in
    steps of 20 uV (channel input) wherever the decision disagreed with the
    integrator's zero, and the deck's filter started 13 uV off its steady
    state at fast and slow. At ss, -40 C and 1.62 V, where the comparator
    trips about 0.7 mV (held integrator) off that zero, three of five
    samples took 13 runs. The search now steps out from the bracket's end
    nearest the integrator's zero, doubling from one bracket width, and the
    wave starts where the filter's steady state crosses its mean. The same
    samples take two to five runs.
