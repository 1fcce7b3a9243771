Calibration offset sensor
=========================

1. Design
---------

The sensor decides the sign of the mean of OUTP - OUTN over n whole chopper
periods. A transconductor drives two integrating capacitors, and its input
and its output are swapped together at every period, so its own offset
integrates with both signs and cancels over the even number of periods. A
two-stage comparator with input offset storage reads the held integrator,
and a latch holds the decision.

The transconductor is a PMOS pair (nfet_01v8_lvt would not fit the 0.34 to
0.47 V input common mode) of pfet_01v8_lvt W = 4 um, L = 1 um with a
res_high_po of 800 kOhm between its two 1.2 uA tails, which sets gm near
1.3 uS. The pair folds into NMOS cascodes of a quarter unit (0.24 uA) with
PMOS cascoded sources on top. Gate sensing sets the output common mode to
the cascode bias node (about 0.88 V), so the CMFB does not load the
differential output. The NMOS cascodes are gain-boosted by one nfet_01v8_lvt
a side. The integrating capacitors are cap_mim_m3_1 of 70 x 70 um (9.8 pF)
from each side to VSS, which gives a peak differential swing of 0.2 V for a
+/-100 mV chopper wave at tt.

The comparator has two single-ended OTA stages (nfet_01v8_lvt pairs, PMOS
mirrors, 1.2 uA each). The first stage sees the integrator through 0.5 pF
capacitors and is closed to unity gain while the integrator is reset. The
second stage is coupled through 0.5 pF and auto-zeroed at the same time.
The latch is transparent while RST and CLK are high and a copy of CLK
delayed by about 15 ns (a res_high_po of 100 kOhm into 0.2 pF) is also high,
which keeps it shut in the few nanoseconds that RST outlasts the clock edge
ending its period. The reset and the auto-zero run while RST is high and
both clocks are low, so they start after the latch has closed and end at
the rising clock, before INTEG rises.

The control inputs are used as follows.

=========  =================================================================
Signal     Use in the sensor
=========  =================================================================
en         powers the local bias copy of vbp and gates CLK; low holds DEC low
rst        compare in the first half of the period, then reset and auto-zero
integ      connects the transconductor to the capacitors, otherwise its
           outputs are held on a 0.4 pF node for the CMFB
swap       swaps the input and the output switches through gates of one
           form and equal loads
clk        latch window, reset window and the delayed clock
=========  =================================================================

Every bias branch is a mirror of one vbp copy that has a PMOS power switch
in its source, and every mirror rail has a pull to its off state, so EN low
leaves no bias current. All logic is static CMOS.

2. Sensor error testbench
-------------------------

The sensor_error testbench drives OUTP and OUTN through 7.5 kOhm from the
channel's output common mode (0.342 V at the low supply, 0.472 V at the high
supply, 0.432 V otherwise) with a 50 kHz wave of +/-100 mV, 100 ns edges and
20 ns after CLK. It runs two decisions of six periods each, the second with a
DC step of 316.67 uV (10 uV at the channel input). The integrator's held
differential voltage at each compare gives the gain, and the first stage's
input at the compare against its auto-zero value gives the comparator's trip
point. The error is the DC at which the decision would change, divided by
31.667. One sample takes about 10 s of CPU.

The runs below were made with signoff sim on the schematic (seeds 1 to 30 for
the mismatch row).

==================  ======  ======  ======  =======  =======
Figure              tt      slow    fast    tt -40   tt 85
==================  ======  ======  ======  =======  =======
error_uv            -0.80   -2.44   -1.07   -0.91    -0.69
gain_mv_per_uv      -0.746  -0.463  -0.925  -0.775   -0.720
swing_mv            196     154     245     201      191
active_ua           11.1    8.6     15.2    9.1      12.8
idle_current_na     8.4     7.0     202     9.9      52
dec_zero            1       1       0       1        0
==================  ======  ======  ======  =======  =======

With 30 mismatch samples at tt the error reads a mean of -1.15 uV and a
sigma of 2.07 uV, so |mean| + 3 sigma is 7.37 uV and the row fails its
limit of 1 uV. At fast and at 85 C the latched decision at zero DC is 0
although the error is negative, so the trip point taken from the first
stage is not yet the whole comparator there. The testbench prints
dec_agrees for this check.

3. Design failures
------------------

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

Because the error in entries 4 and 5 scales with the chopper wave, a coarse
trim of the pairs' unchopped offset first would reduce it in proportion.
At the +/-100 mV wave of a 3 sigma part the range is not met.
