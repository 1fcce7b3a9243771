==========================================================
sutchoprfdet: 2.4 GHz RF power detector, chopped readout
==========================================================

1. Description
==============

sutchoprfdet measures the power of a 2.4 GHz carrier for the transmit
power-control loop of a low-power radio on SKY130 at 1.8 V. A zero-bias
nfet_01v8_lvt detector, diode-connected at RF through a MIM capacitor and held
in subthreshold by a replica bias, turns the RF power into a DC voltage
between VREF and VDET. Its unexcited twin carries no RF, and neither branch
carries DC current, so device mismatch gives the detected voltage no offset.
A subthreshold shunt between VDET and VREF, biased from a threshold-referenced
loop, divides the detected voltage more when cold and holds the reading
within 0.33 dB from -40 to 85 C at every corner at nominal devices, and
within 0.5 dB over mismatch (drift and drift_mismatch benches, model law on
the extracted core; section 8).
A chopped fully differential difference amplifier (FDDA) with 30 dB of gain
and a 1 kHz RC video filter follow. The untrimmed residual input-referred
offset is at most 50 uV at every corner, which sets the smallest power that
the loop can hold.

A start-up calibration trims the residual offset to about 3 uV. On CAL, a
sensor integrates VOP - VON over whole chopper periods, and a small
synthesizable logic block, cal_logic, searches a signed trim on the
amplifier's NMOS cascode gates in 9.76 ms and holds the code (section 9).
The logic is RTL with its own testbench. Its run through the digital flow
is not done yet.

2. Block diagram
================

The signal path, clock, bias and calibration are shown below. The core
(detector, both input choppers, both input pairs and the demodulating
chopper) is the drawn and extracted block.

::

  RF --[match]-- RFIN --[detector + twin]-- VDET, VREF --[CH_in]--+
                                                                  |   signal pair
                                FBP, FBN --[CH_fb]-- feedback pair+-- DA, DB --[CH_fold]-- cascodes -- OA, OB
                                   ^                                            (CH_top at the top sources)
                                   |                                                         |
                                   +---- floating divider <-- OUTP, OUTN <-- lvt followers <-+
                                                                   |
                                                      video filter, 1 kHz --> VOP, VON
  CLK (50 kHz) --> non-overlap generator --> P1 P1B P2 P2B      bias: beta multiplier, start-up, VCM, VGB replica

  VOP, VON --[cal_sensor]-- DEC --> [cal_logic] <-- CAL, RESET_N, CLK
                                        |--> CAL_DONE, CAL_FAIL
                                        +--> code --> [trim_dac] --> gates of the NMOS cascodes

3. Ports
========

The IP has the ports below.

======== ========= ===============================================================
Port     Direction Description
======== ========= ===============================================================
VDD      supply    1.62 to 1.98 V
VSS      supply    ground, the only substrate tap
RF       input     2.400 to 2.4835 GHz from a 50 ohm source, DC-blocked inside
CLK      input     50 kHz chopper clock, CMOS levels, duty cycle 50.0 +/- 0.1 %
RESET_N  input     low clears the trim code, CAL_DONE and CAL_FAIL at once
CAL      input     a rising edge starts the start-up calibration
CAL_DONE output    high from the end of a calibration to the next CAL or reset
CAL_FAIL output    high with CAL_DONE when the search ended at an end code
VOP      output    filtered output, positive side, common mode near 0.40 V
VON      output    filtered output, negative side
======== ========= ===============================================================

The channel subcircuit (spice/channel.spice) holds the signal path, the
bias and the trim, and the level above it (spice/sutchoprfdet.spice) adds
the sensor on VOP and VON. The logic's side is open there: the trim code
(TSIGN and TM0 to TM7, sign and magnitude), the sensor's controls (SEN,
SRST, SINT, SSWAP) and its decision DEC are ports, which cal_logic
(rtl/cal_logic.sv) drives and reads. The benches of sections 5 to 8 hold the
code at zero, as after RESET_N, and run the channel without the idle
sensor, which moves VOP - VON by under 1 uV (0.03 uV at the input; 30
samples of the sensor_error bench at tt, schematic). The power figure
includes
the idle sensor. A top level that joins the logic's gate netlist to these
is not built yet.

The residual offset follows the clock's duty cycle D as the unchopped offset
times (2D - 1), so the duty tolerance above is part of the offset figure. A
clock taken from a divide-by-two flip-flop meets it.

4. Operating conditions
=======================

Every figure of section 5 holds over the conditions below, with the
temperature from 0 to 70 C. Section 8 gives the rows that cover -40 to 85 C.
The drift figures assume the specification's coil, whose loss does not
change with temperature. Section 8 also gives them for a copper coil.

======================== ========================= ===============================
Condition                Range                     Note
======================== ========================= ===============================
supply VDD               1.62 to 1.98 V
temperature              -40 to 85 C               section 8
RF frequency             2.400 to 2.4835 GHz       50 ohm source
clock                    50 kHz, 50.0 +/- 0.1 %    edges of 2 ns through 1 kOhm
output load, each side   at most 10 pF             section 6
output load, resistive   at least 350 MOhm         across VOP and VON
match coil               9.35 nH, Q 15             loss fixed over temperature
======================== ========================= ===============================

5. Characteristics
==================

The table gives each figure's least, typical and greatest value over the
three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast (ff, 1.98 V, 70 C, low). Typical is tt. The column
"Source" says where a figure comes from: E is the drawn core extracted with
capacitance only, inside the schematic of the other blocks; S is the
schematic; M is the Python model, whose parameters come from block
simulations of the extracted core at the same corner. Figures marked
"sign-off" come from `signoff run signoff/sutchoprfdet.toml` on 2026-12-25
(`make signoff`) on the design as handed in. Those marked "area" come from
`python3 doc/area.py --core-um2 38798`.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 8 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Sensitivity at -40 dBm, 2.4 GHz (limit at least 800)
     - 1,288
     - 1,548
     - 1,772
     - V/W
     - E
     - sign-off
   * - Small-signal sensitivity, quasi-static law
     - 1,316
     - 1,592
     - 1,841
     - V/W
     - M
     - sign-off
   * - Video resistance at 0 C (limit at most 1000)
     - 107
     - 124
     - 140
     - kOhm
     - S
     - sign-off
   * - Worst S11, 2.400 to 2.4835 GHz (limit at most -10)
     - -20.5
     - -20.5
     - -15.6
     - dB
     - E
     - sign-off
   * - Closed-loop gain at 100 Hz (limit 29.5 to 30.5)
     - 30.22
     - 30.27
     - 30.27
     - dB
     - S
     - sign-off
   * - Differential phase margin (limit at least 60)
     - 85.4
     - 85.9
     - 86.2
     - deg
     - S
     - sign-off
   * - Common-mode phase margin (limit at least 45)
     - 57.5
     - 57.5
     - 58.5
     - deg
     - S
     - sign-off
   * - Input noise of the unchopped amplifier at 50 kHz, .noise estimate
       (limit at most 60)
     - 42.3
     - 42.8
     - 44.4
     - nV/rtHz
     - S
     - sign-off
   * - Residual offset, abs(mean) + 3 sigma of 30 samples (limit at most
       50, stretch 20)
     - 11.1
     - 11.1
     - 13.9
     - uV
     - E
     - sign-off
   * - Residual offset at 49.9 % and 50.1 % clock duty, tt
     - 13.6
     -
     - 13.6
     - uV
     - E
     - sign-off
   * - Residual offset at ff, 70 C and 1.62 V
     -
     -
     - 20.2
     - uV
     - E
     - sign-off
   * - Residual offset after the start-up calibration (limit at most 5,
       aim 2)
     - 2.35
     - 2.67
     - 2.82
     - uV
     - E
     - sign-off
   * - Residual offset after the start-up calibration with each sample's
       own sensor threshold, 10 samples (limit at most 5)
     - 2.90
     - 3.20
     - 3.20
     - uV
     - E, S
     - sign-off
   * - Calibration sensor's threshold at the input, abs(mean) + 3 sigma of
       10 samples (limit at most 1)
     - 0.55
     - 0.55
     - 0.64
     - uV
     - S
     - sign-off
   * - Channel responsivity at -30 dBm, OUTP - OUTN at 5 us (limit at
       least 23,880)
     - 37,376
     - 46,489
     - 53,828
     - V/W
     - E
     - sign-off
   * - Square-law span within 1 dB, 3 sigma part (limit at least 22)
     - 28.5
     - 29.8
     - 30.3
     - dB
     - M
     - sign-off
   * - Square-law span after the start-up calibration, 3 sigma part
     - 33.5
     - 34.3
     - 35.1
     - dB
     - M
     - sign-off
   * - Span floor, output equal to offset plus noise
     - -50.6
     - -50.6
     - -49.3
     - dBm
     - M
     - sign-off
   * - Span top, set by the diode's 1 dB point at every corner
     - -20.8
     - -20.7
     - -20.0
     - dBm
     - M
     - sign-off
   * - Model over extracted transistors at -35 dBm (limit -0.5 to 0.5)
     - -0.06
     - 0.03
     - 0.15
     - dB
     - M, E
     - sign-off
   * - Input noise in the video bandwidth, rms
     - 2.48
     - 2.69
     - 2.99
     - uV
     - M
     - sign-off
   * - Chopper ripple at OUTP - OUTN, amplitude, 3 sigma part
     - 99.0
     - 100.7
     - 102.1
     - mV
     - M
     - sign-off
   * - Chopper ripple at VOP - VON, amplitude, 3 sigma part
     - 2.66
     - 3.19
     - 3.91
     - mV
     - M
     - sign-off
   * - Clip level at OUTP - OUTN, 3 sigma part, ripple included
     - 594
     - 819
     - 864
     - mV
     - M
     - sign-off
   * - Video filter corner
     - 828
     - 1,007
     - 1,256
     - Hz
     - M
     - sign-off
   * - Source resistance of VOP and of VON
     - 1.42
     - 1.58
     - 1.71
     - MOhm
     - M
     - sign-off
   * - Smallest bias current after a supply ramp (limit at least 0.25)
     - 0.81
     - 1.00
     - 1.32
     - uA
     - S
     - sign-off
   * - Gap between the chopper phases (limit at least 2)
     - 7.8
     - 10.2
     - 13.8
     - ns
     - S
     - sign-off
   * - Supply power, chopper running, no RF (limit at most 180)
     -
     -
     - 111.6
     - uW
     - E
     - sign-off
   * - Core area, drawn
     -
     - 38,798
     -
     - um^2
     - E
     - sign-off
   * - Channel area without the coil and pads, estimate
     -
     -
     - 224,000
     - um^2
     - S
     - area

The sensitivity bench reads the last 0.5 us of a 6 us transient at a 20 ps
step from the RF-off operating point and adds the rest of its tail from a
geometric estimate. Its long form (10 us at 10 ps, `make rf_long`) read
0.45 % higher at tt on the same netlist (front-end notes, section 4.12). Capacitance-only extraction leaves out the few ohms of
wire in the RF loop, so the extracted sensitivity may read 5 to 10 % high.
The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. The channel figure is the responsivity 5 us after the RF is
applied, which one 16 us `signoff sim` run of the extracted core at tt
showed to be 87 % of the settled output (front-end notes, section 4.8).

The model takes the amplifier's noise at 50 kHz as its chopped baseband
density, and the detector's as the thermal noise of the differential
source resistance at VREF - VDET (166, 183 and 145 kOhm at tt, slow and
fast), which the video shunt lowers. The residual offset in the model is
that of its own 30 seeds (7001 to 7030), which the offset rows do not use,
at 11.1, 12.9 and 14.0 uV at tt, slow and fast. After the model's own trim
search (calibration notes, section 6) they read 2.25, 2.38 and 2.63 uV, and
the span floor falls by about 5 dB.

The sensitivity is lower than the detector's own by the video shunt's
division, 0.63, 0.56 and 0.73 at tt, slow and fast (model), which the
compensation needs. The stretch goal of 20 uV offset is met at every
corner.

The NMOS cascodes follow the demodulating chopper, so a threshold
difference between them adds unchopped offset of 22.6 uV per mV at tt,
31.8 uV per mV at ff, 70 C and 1.62 V, and 39.6 uV per mV at 85 C
(`signoff sim signoff/sutchoprfdet.toml cascode_step`
at those conditions, schematic of the amplifier, extracted core, before the
video shunt's bias was changed, amplifier notes, entry 17). A systematic
difference of 0.7 mV would take most of the margin of the hot low-supply
offset row, so the amplifier's layout must draw the cascodes in common
centroid (amplifier notes, entry 13).

6. Output
=========

The output VOUT = V(VOP) - V(VON) rises with RF power as G times the
detected voltage, where G is 32.4 V/V (30.2 dB). The figures of this section
are the model's at the three corners from the sign-off run, except the
plot. OUTP - OUTN carries the
signal and a 50 kHz square wave, which is the unchopped offset of the input
pairs times G. A part at 3 sigma of that offset (abs(mean) + 3 sigma of the
model's 30 seeds, 3.1 mV) shows 99 to 102 mV of amplitude (model, sign-off
run). The video filter turns it into a triangle at VOP - VON of 2.6 to
3.9 mV amplitude, five to eight times the output at the span's floor (about
0.5 mV). The output must therefore be read in one of two ways:

- averaged over a whole number of chopper periods (20 us each), or
- sampled once per period in step with CLK, a quarter period after an
  edge, where the triangle crosses its mean.

A reading taken at a chopper edge carries the triangle's peak as an error.
The figure below shows OUTP - OUTN and VOP - VON across chopper edges at tt
for one mismatch sample of the offset bench on the extracted core, run by
`python3 doc/curves.py --run`. VOP - VON is still settling from its initial
charge in that 70 us record.

.. image:: chopper_edges.png

VOP and VON each have a source resistance of 1.4 to 1.7 MOhm (model, from
the video filter's resistors and the amplifier). A resistive load R across
VOP and VON lowers the gain by the ratio of the two sources to R, so R must
stay above 350 MOhm for an error below 1 % (0.98 % with 1.71 MOhm a side).
A capacitance C from each side to ground adds C/2 to the 50 pF across the
outputs, so at most 10 pF a side keeps the corner within 10 % of its value
from 0 to 70 C. Larger loads need a buffer.

7. Dynamic range
================

The span is the range of input power over which the reading through the
small-signal sensitivity stays within 1 dB. Its floor is where the output
equals the residual offset plus the rms noise in the video bandwidth. Its
top is the lower of the diode's 1 dB compression point and the power at
which the output, with its ripple, reaches the amplifier's clip level (the
output at which the held-phase transfer falls 1 % short of its line, for a
part at 3 sigma of the unchopped offset). The table gives the model's figures
at each corner from the runs named in section 5.

====== ========== =========== ============ ============ ============
Corner Floor      Top (diode) Top (clip)   Top set by   Span
====== ========== =========== ============ ============ ============
tt     -50.6 dBm  -20.7 dBm   -16.1 dBm    diode        29.8 dB
slow   -49.3 dBm  -20.8 dBm   -17.4 dBm    diode        28.5 dB
fast   -50.3 dBm  -20.0 dBm   -17.1 dBm    diode        30.3 dB
====== ========== =========== ============ ============ ============

After the start-up calibration the model's residual offset falls to 2.25,
2.38 and 2.63 uV, the floor to -55.0, -54.3 and -55.1 dBm and the span
grows to 34.3, 33.5 and 35.1 dB (tt, slow, fast). The noise then sets most
of the floor.

The figure below shows the detected voltage VREF - VDET of the model at each
corner with the tt square law and its 1 dB band, and the extracted
transistors at tt from transients at five powers (make span, 10 us at
10 ps, run before the trim was added and not repeated). The model's detected voltage lies 0.06 dB above the transistors' at
-45 and -35 dBm, and 0.24, 0.49 and 0.61 dB under them at -25, -20 and
-15 dBm, so the model compresses earlier and its span top is on the safe
side (channel model notes, section 2.7).

.. image:: span.png

8. Temperature
==============

The channel operates from -40 to 85 C. The video shunt between VDET and
VREF divides the detected voltage more when cold (an attenuation of 0.46 at
-40 C, 0.63 at 27 C and 0.75 at 85 C at tt, drift bench in `make signoff`),
which offsets the rise of the square law's
sensitivity as VT falls. The rows at -40 and 85 C are project rows (see
signoff/sutchoprfdet.toml, the rows under "Channel from -40 to 85 C"), and
the locked rows keep 0 to 70 C.

`make temperature` runs the model on the extracted core and the loop bench
on the schematic at -40, 0, 27, 70 and 85 C at each corner's process and
supply, and the drift bench once a corner, which covers the five
temperatures itself. The table gives the least and greatest value of each
figure over those runs, with the source letters of section 5. The shunt
attenuation is the drift bench's. These runs were made before the trim and
the calibration sensor were added and were not repeated. The project's rows
at -40 and 85 C were rerun with the trim in the sign-off run of section 5
and are met there (noise at slow and 85 C 51.3 nV/rtHz, span 26.9 dB at
slow and -40 C, CM phase margin at least 55.4 deg).

================================= ============ ============ ======
Figure                            Least        Greatest     Source
================================= ============ ============ ======
span within 1 dB                  26.7 dB      30.8 dB      M
small-signal sensitivity          1196 V/W     1930 V/W     M
video resistance RV               76.5 kOhm    172.0 kOhm   M
shunt attenuation                 0.458        0.763        M
residual offset, 30 seeds         12.0 uV      15.9 uV      M
closed-loop gain, model           30.16 dB     30.23 dB     M
closed-loop gain, loop bench      30.21 dB     30.30 dB     S
differential phase margin         85.4 deg     86.3 deg     S
common-mode phase margin          53.5 deg     58.2 deg     S
================================= ============ ============ ======

The span is lowest at slow and -40 C, 26.7 dB with the top set by the
diode's compression at -22.1 dBm, and at slow and 85 C, 26.8 dB with the
amplifier's clip setting the top at -21.9 dBm. Every span measured is above
the specification's 22 dB. The figure below shows the model's and the loop
bench's figures against temperature (make temperature, model on the
extracted core, loop on the schematic).

.. image:: temperature.png

The input-power error is the reading against the small-signal sensitivity
gamma0 of the same corner at 27 C, 10 log10((VREF - VDET) / (gamma0 P)),
from the detected voltage of each model run. Below -40 dBm it stays between
-0.37 and +0.09 dB at every corner and temperature, and it falls past
-1 dB between -23.8 and -19.7 dBm. The figure below shows it at -40, 27 and
85 C with the 1 dB of the span (make temperature, model on the extracted
core). The circles on the tt panel are RF transients of the extracted core
at -40 and -25 dBm (drift_transient benches in make temperature), each
against the -40 dBm run's 27 C sensitivity. Their drift at -40 dBm is
+0.09 dB at -40 C and -0.33 dB at 85 C against the model's +0.03 and
-0.29 dB. At -25 dBm it is -0.07 and -0.24 dB against the model's -0.21 and
-0.17 dB, so the model's law reads the cold end at -25 dBm 0.13 dB low
(channel model notes, section 2.11). The numbers are in
doc/temperature_error.csv and doc/drift_transient.csv.

.. image:: temperature_error.png

The drift is 10 log10(gamma(T) / gamma(27 C)) at -40 and -25 dBm, where
gamma is the model's detected voltage over input power at that power, from
the drift bench's detector block runs on the extracted core. A power-control
loop calibrated once at 27 C sees each part's own drift, so the table gives
it at nominal devices and over mismatch, abs(mean) + 3 sigma of the worst
error of 30 samples, with the specification's fixed-Q coil. The last column
gives the nominal drift with a copper coil, whose loss rises by 0.2 %/K from
27 C (bench drift_copper_coil, which no row reads).

====== ================ ==================== ==================
Corner Nominal (dB)     Over mismatch (dB)   Copper coil (dB)
====== ================ ==================== ==================
tt     0.29             0.38                 0.42
slow   0.33             0.44                 0.46
fast   0.31             0.44                 0.38
====== ================ ==================== ==================

The nominal figures and the mismatch figure at tt come from `make signoff`,
the mismatch figures at slow and fast from `signoff sim
signoff/sutchoprfdet.toml drift_mismatch --corner slow,fast --samples 30`,
and the copper coil's from `signoff sim signoff/sutchoprfdet.toml
drift_copper_coil --corner tt,slow,fast`, all on the extracted core. The
project's rows limit the drift to 0.5 dB at nominal devices and over
mismatch. The aims of 0.25 dB (nominal) and 0.3 dB (over mismatch) are not
reached. A product with a copper coil should recentre the compensation,
because its mismatch figure would reach the limit (front-end notes,
section 4.13). The figure below shows the nominal drift at each corner
(make temperature, model law on the extracted core). The numbers are in
doc/temperature_drift.csv.

.. image:: temperature_drift.png

9. Start-up offset calibration
==============================

A rising edge on CAL, with RESET_N high and the RF off, starts the
calibration. The sensor integrates VOP - VON over whole chopper periods and
decides its sign, cal_logic searches a signed trim code over 68 decisions,
and the code found is held on the trim until the next CAL, when CAL_DONE
rises. Before the first CAL, and after RESET_N, the code is zero and the
channel is the untrimmed channel of section 5. The radio must keep its PA
off from CAL to CAL_DONE.

The table gives the calibration's figures from the sign-off run of
section 5. The offsets are abs(mean) + 3 sigma of mismatch samples on the
extracted core. The first rows take 30 samples, each calibrated by the
offset bench's trim search with a seeded error of each decision's noise
(calibration notes, section 4), deciding against zero as an ideal sensor
would. The rows marked "with sensor", and the threshold, take seeds 1 to 10, whose searches
decide against each sample's own sensor threshold, found from the sensor's
latched decision on its schematic (sensor_threshold bench, sensor notes,
section 4). The calibration time is the logic testbench's count of periods
(RTL).

=========================================  ==========  ==========  =======  ======
Parameter                                  tt          slow        fast     Unit
=========================================  ==========  ==========  =======  ======
Calibration time, CAL to CAL_DONE          9.76        9.76        9.76     ms
Calibrated residual offset (limit 5)       2.67        2.35        2.82     uV
Calibrated offset at ff, 1.62 V, 70 C      \-          \-          3.08     uV
Untrimmed offset of the same samples       11.1        13.3        13.9     uV
Trim step, largest sample (limit 1)        0.344       0.331       0.483    uV
Trim full scale, smallest sample (min 48)  78.0        75.5        106.8    uV
Trim step at ff, 1.62 V, 70 C, largest     \-          \-          0.624    uV
Sensor threshold (limit 1)                 0.55        0.56        0.64     uV
Calibrated residual with sensor (limit 5)  3.20        2.94        2.90     uV
Untrimmed offset of those 10 samples       13.7        18.1        16.7     uV
=========================================  ==========  ==========  =======  ======

With the code found at 27 C and 1.8 V held, the tt samples read as listed
below (limit 10 uV).

=======================  ==========================
Held at                  Residual offset (uV)
=======================  ==========================
-40 C, 1.8 V             2.73
85 C, 1.8 V              3.53
27 C, 1.62 V             4.67
27 C, 1.98 V             3.06
=======================  ==========================

The detector's output during CAL is nulled as if it were offset, and the
error stays in the held code. RF at the detector must therefore stay below
about -66 dBm during CAL, where the detected voltage is one trim step
(0.32 uV at 1,548 V/W, tt). An input beyond the trim's range (about 80 uV,
near -43 dBm at tt) drives the search to an end code, and then the code
returns to zero and CAL_FAIL rises with CAL_DONE. CAL_DONE rises after 488 periods whatever the sensor decides, a
new CAL restarts the search, and a stopped clock holds the search with
CAL_DONE low until the clock returns. The sensor and the logic draw no bias
current after CAL_DONE.

The calibration's figure is set by the channel's noise. Each sensor decision
carries e_n / sqrt(2 T) of the input noise, and the search averages 64 walk
decisions. The calibrated offset's aim of 2 uV is not met. One-bit
decisions over 10 ms leave a sigma of at least about 0.65 uV at 73 nV/rtHz,
so 2 uV is at the noise limit of this calibration time (calibration notes,
section 3).

The sensor's threshold lay within 0.34 uV of zero on every sample of the
sensor_threshold bench, and the residual after a search against it reads
2.90 to 3.20 uV on those samples (sign-off run, extracted core with the
sensor's schematic). The sensor's first-stage estimate on 30
samples at tt reads 0.72 uV (sensor_error row, schematic). The whole
calibration, with the logic's gate netlist driving the transistor channel,
the sensor and the trim, has not been run yet.

10. Area and power
==================

The drawn core measures 203.1 by 191.1 um (38,798 um^2, the LVS figure).
The other blocks are not drawn. doc/area.py estimates them from their device
footprints, with the MIM arrays at 1.2 times their area and the other devices
at the drawn core's ratio of routed area to device footprint (4.1). The
channel with its trim and calibration sensor then comes to about 0.22 mm^2
without the coil and pads, of which the trim takes 0.015 mm^2 and the
sensor 0.019 mm^2, and of the rest
the video filter's 50 pF takes 0.055 mm^2 and the bias block, with the
video shunt's loop, its replica and its 1200 um resistor, 0.038 mm^2. The coil (9.35 nH, Q 15) is
simulated as an inductor with series resistance and is not part of the
estimate.

The channel draws 111.6 uW from 1.8 V at tt with the chopper running, no
RF and the calibration idle, from the power bench's transient over whole
chopper periods of the channel with its sensor, on the extracted core
(sign-off). The trim's currents and the idle sensor take 0.6 uW of it. While
it integrates, the sensor draws a further 11 uA (20 uW), and as much in the
period of compare, reset and auto-zero after each integration (11.1 and
11.2 uA, sensor_error bench on the schematic at nominal tt, sensor notes,
section 5). The logic's area and power are not known before its run through
the digital flow.

11. Curves
==========

The curves below were made by `python3 doc/curves.py --run`, except the
two offset histograms, which read the sign-off run's samples, and the layout,
which layout/render.py draws from the core's GDS.

S11 of the extracted core with its match, at each corner:

.. image:: s11.png

Differential loop gain and phase of the amplifier, choppers held, driving the
video filter (schematic):

.. image:: loop.png

Residual offset of the 30 mismatch samples at each corner (extracted core):

.. image:: offset_histogram.png

Residual offset of the same samples after the start-up calibration, from
the offset bench's trim search (extracted core):

.. image:: calibrated_offset.png

Layout of the core:

.. image:: core_layout.png
