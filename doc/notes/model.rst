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
             coupling, DC law along the coupling, RV, Riso,
             switched gate capacitance
offset       OUTP - OUTN over 70 us at seeds 7001 to 7010:         10 x 4 s
             residual offset and chopper ripple
clip         DC sweep of the channel in each held clock phase at   39 s
             the seed of largest ripple: gain, clip input, ripple
noise        .noise at 50 kHz from zero-impedance detector         1 s
             outputs, video response, VOP source resistance
transient    -35 dBm on the extracted core, 10 us at 10 ps, as     524 s
             the sensitivity bench
============ ===================================================== ========

The times are those of one model run at the slow corner, read from its run
folders.

The detected voltage is the shift at which the device's own DC current
along its gate-drain coupling averages to zero over an RF cycle, with the
current drawn as a cubic spline through a 0.5 mV sweep from -300 to 300 mV.
Its small-signal limit is the quasi-static law of the design review, finding
14, and for an exponential device it is the modified Bessel function law
(pytest cases).
The span's top is the lower of that law's 1 dB point and the power at which
G times the loaded detected voltage plus the ripple reaches the clip level.
The clip level is the output at which the held-phase transfer falls 1 %
under its small-signal line, taken at the worst seed in the worse phase.
A 1 % criterion was chosen over 1 dB so that the amplifier spends almost
none of the span's 1 dB.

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
