# sutchoprfdet

sutchoprfdet is a 2.4 GHz RF power detector with a chopper-stabilized readout
for the transmit power-control loop of a low-power radio, on SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 85 C). A zero-bias nfet_01v8_lvt detector and its
unexcited twin feed a chopped fully differential difference amplifier (FDDA)
with 30 dB of gain, followed by a 1 kHz RC video filter. The output
VOUT = V(VOP) - V(VON) rises with RF power. The headline figure is the
untrimmed residual input-referred offset of the chopped channel, at most
50 uV.

## 1. How it works

The RF input passes an L-section match into the detector. Each detector
device is diode-connected at RF through a MIM capacitor and held in
subthreshold by a gate bias from a replica fed with a PTAT current, so its
video resistance stays near 110 kOhm while its drain and source carry no DC.
A subthreshold nfet_01v8_lvt between VDET and VREF shunts the detected
voltage. Its gate comes from a diode replica of sixteen of its units, fed
with a threshold-referenced loop current less a PTAT share of about a
quarter, so the shunt conducts more when cold and cancels most of the
detector's fall with temperature. Against 27 C the detector read +1.4 and
-1.1 dB at -40 and 85 C before the shunt (-40 dBm, tt), and it reads within
0.29, 0.33 and 0.31 dB at tt, slow and fast with it (at -40 and -25 dBm,
drift bench, the model's law on the extracted core). The share is kept
small and the mirrors large so that the compensation holds on every part,
not only at nominal devices (doc/notes/front_end.rst, section 4.13). The difference VREF - VDET drives the signal pair of the FDDA through a CMOS
chopper. A floating res_high_po divider (92/3 units) feeds the output back
to the second PMOS pair through a second chopper. A demodulating NMOS chopper
at the folding nodes and a PMOS chopper at the top current sources bring the
signal back to DC and move every offset ahead of them to 50 kHz.

A start-up calibration removes what chopping leaves. On a rising edge of
CAL, with the RF off, an offset-cancelling sensor integrates VOP - VON over
whole chopper periods and decides its sign, and cal_logic searches a code
of sign and eight bits over 68 decisions in 9.76 ms. The code steers a
binary-weighted current into a resistor on one of the two NMOS cascode
gates, so the trim acts through the same conversion as the cascodes' own
threshold difference, the dominant untrimmed term. The search averages its
last 64 decisions, because each decision carries e_n / sqrt(2 T) of the
channel's noise (doc/notes/calibration.rst).

```
 RF --[match]-- RFIN --[detector + twin]-- VDET, VREF --[CH_in]--+
                                                                 |   signal pair
                               FBP, FBN --[CH_fb]-- feedback pair+-- DA, DB --[CH_fold]-- cascodes -- OA, OB
                                  ^                                                 (CH_top at the top sources)
                                  |                                                         |
                                  +---- floating divider <-- OUTP, OUTN <-- lvt followers <-+
                                                                  |
                                                     video filter, 1 kHz --> VOP, VON
 CLK (50 kHz) --> non-overlap generator --> P1 P1B P2 P2B      bias: beta multiplier, start-up, VCM, VGB replica, VSH loop

 VOP, VON --[cal_sensor]-- DEC --> [cal_logic] <-- CAL, RESET_N, CLK
                                       |--> CAL_DONE, CAL_FAIL
                                       +--> code --> [trim_dac] --> gates of the NMOS cascodes
```

## 2. Ports

The IP has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RF | input | 2.4 GHz input from a 50 ohm source |
| CLK | input | 50 kHz chopper clock, CMOS levels, duty cycle 50.0 +/- 0.1 % |
| RESET_N | input | low clears the trim code, CAL_DONE and CAL_FAIL |
| CAL | input | a rising edge starts the start-up calibration |
| CAL_DONE | output | the calibration has ended and the code is held |
| CAL_FAIL | output | the search ended at an end code, so the code is zero |
| VOP, VON | output | filtered differential output, about 0.4 V common mode |

The channel subcircuit (spice/channel.spice) holds the signal path, the
bias and the trim, and spice/sutchoprfdet.spice adds the sensor beside it.
The trim code, the sensor's controls and its decision are ports there,
which cal_logic drives and reads. A top level that joins the logic's gate
netlist to them is not built yet.

The residual offset follows the clock's duty cycle D as the unchopped offset
times (2D - 1). The duty tolerance above is what the offset rows are run at.
A clock taken from a divide-by-two flip-flop meets it.

## 3. Results

The core (detector and twin, both input choppers, both input pairs, the
demodulating chopper and the video shunt) is drawn in Magic by
layout/core.tcl and occupies 38,798 um^2 (203.1 x 191.1 um, the LVS figure
core.area_um2). Its own configuration, signoff/core.toml, passes DRC
(Magic's full rules and the kit's KLayout deck), LVS and extraction, with
S11 of the extracted core and its match at -20.5, -15.6 and -17.0 dB (tt,
slow, fast) and its planted layout fault caught: SIGNOFF PASS in the
`make signoff` run below.

The figures below are from one `make signoff` run on 2026-12-25 on the
design as handed in (`signoff run` on both configurations), except where a
row names a later `signoff sim` run. The datasheet (doc/datasheet.rst) gives
every figure with its least, typical and greatest value, the output's ripple
and load, the area and the main curves. Corners: tt (1.8 V, 27 C), slow (ss,
1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 70 C,
low). The column "Netlist" says what was simulated. "Extracted core" means
the drawn core, extracted with capacitance only and its fingers merged into
the schematic's units (doc/notes/layout.rst, section 5), inside the
schematic of the blocks that are not drawn. The sign-off report marks every
row "met on the schematic", because those other blocks are schematic. Its
notes list the blocks simulated from their SPICE netlists, and no child of
the core is among them in the benches that instantiate the core.

| Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Sensitivity at -40 dBm (V/W) | >= 800 | 1,548 | 1,288 | 1,772 | sensitivity | extracted core |
| Video resistance at 0 C (kOhm) | <= 1000 | 124 | 140 | 107 | detector | schematic |
| Worst S11, 2.400 to 2.4835 GHz (dB) | <= -10 | -20.5 | -15.6 | -17.0 | s11 | extracted core |
| Closed-loop gain at 100 Hz (dB) | 29.5 to 30.5 | 30.27 | 30.27 | 30.22 | loop | schematic |
| Differential phase margin (deg) | >= 60 | 85.9 | 86.2 | 85.4 | loop | schematic |
| Common-mode phase margin (deg) | >= 45 | 57.5 | 57.7 | 58.5 | loop | schematic |
| Noise at 50 kHz, unchopped, .noise estimate (nV/rtHz) | <= 60 | 42.8 | 44.4 | 42.3 | noise | schematic |
| Smallest bias current after a supply ramp (uA) | >= 0.25 | 1.00 | 0.81 | 1.32 | startup | schematic |
| Residual offset, 30 samples, abs(mean) + 3 sigma (uV) | <= 50 (stretch 20) | 11.1 | 13.3 | 13.9 | offset | extracted core |
| Residual offset at 49.9 % and 50.1 % clock duty (uV) | <= 50 | 13.6, 13.6 | | | offset_duty_low, offset_duty_high | extracted core |
| Residual offset at 1.62 V (uV) | <= 50 | | | 20.2 | offset (row offset_low_supply) | extracted core |
| Channel responsivity at -30 dBm, at 5 us (V/W) | >= 23,880 | 46,489 | 37,376 | 53,828 | channel | extracted core |
| Non-overlap of P1 and P2 (ns) | >= 2 | 10.2 | 13.8 | 7.8 | nonoverlap | schematic |
| Power, calibration idle (uW) | <= 180 at tt | 111.6 | | | power | extracted core |
| Square-law span within 1 dB, 3 sigma part (dB) | >= 22 | 29.8 | 28.5 | 30.3 | model | model |
| Model over transistors at -35 dBm (dB) | -0.5 to 0.5 | 0.03 | -0.06 | 0.15 | model | model and extracted core |

The stretch goal of 20 uV offset is met at every corner. The video shunt's
division (0.63 at 27 C, section 1) lowers the sensitivity and the channel
figure by about 18 % against the first compensated core, whose shunt
divided by 0.77. The amplifier's tails now carry 15 uA, which lowered the
noise and the offset and raised the power from 93.5 to 111.0 uW
(doc/notes/amplifier.rst, entry 17), and the trim and the idle sensor add
0.6 uW.

The rows of the project's own configuration below cover the compensation
and the range from -40 to 85 C, each at every corner's process and supply
unless named. The locked rows above keep 0 to 70 C.

| Figure | Limit | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Drift against 27 C over -40, 0, 70 and 85 C, at -40 and -25 dBm (dB) | <= 0.5 (aim 0.25) | 0.33 | slow, 85 C, -40 dBm (tt 0.29, fast 0.31) | drift | model law, extracted core |
| Drift over mismatch, abs(mean) + 3 sigma of 30 samples (dB) | <= 0.5 (aim 0.3) | 0.44 | fast (tt 0.38, slow 0.44) | drift_mismatch | model law, extracted core |
| Drift of the RF transient at -40 and 85 C, tt (dB) | <= 0.5 | 0.33 | 85 C | drift_transient | extracted core |
| Sensitivity of that transient at -40 and 85 C (V/W) | >= 800 | 1,431 | 85 C | drift_transient | extracted core |
| Transient drift less the model's (dB) | <= 0.1 | 0.054 | 85 C | drift_transient | both |
| Video resistance at -40 C (kOhm) | <= 1000 | 172 | slow | detector | schematic |
| Worst S11 at -40 and 85 C (dB) | <= -10 | -14.3 | slow 85 C, fast -40 C | s11 | extracted core |
| Closed-loop gain at -40 and 85 C (dB) | 29.5 to 30.5 | 30.21 to 30.30 | fast | loop | schematic |
| Phase margin at -40 and 85 C (deg) | >= 60 | 85.4 | fast -40 C | loop | schematic |
| Common-mode phase margin at -40 and 85 C (deg) | >= 45 | 55.4 | fast -40 C | loop | schematic |
| Noise at -40 and 85 C (nV/rtHz) | <= 60 | 51.3 | slow 85 C | noise | schematic |
| Bias current after a supply ramp at -40 and 85 C (uA) | >= 0.25 | 0.71 | slow -40 C | startup | schematic |
| Video shunt gate after a supply ramp, 0 to 70 C and at -40 and 85 C (mV) | >= 150 | 263 | fast 85 C | startup | schematic |
| Span at -40 and 85 C, 3 sigma part (dB) | >= 22 | 26.9 | slow -40 C (slow 85 C 27.3) | model_wide | model |
| Residual offset at ff, 1.62 V, 85 C and ss, 1.62 V, -40 C (uV) | <= 50 | 27.9, 14.6 | | offset_untrimmed | extracted core |

The drift's aim of 0.25 dB and the mismatch
aim of 0.3 dB are not met. The corners' and the two powers' spread at
-40 C sets the nominal figure, and the detector's own RV mismatch sets most
of what the samples add (doc/notes/front_end.rst, section 4.13).

The rows of the start-up calibration below are the project's own. The
calibrated offsets come from the offset bench's trim search on each sample
(doc/notes/calibration.rst, section 4), which emulates an ideal sensor with
a seeded decision error of the channel's own noise, and the held offsets
from the same samples calibrated at 27 C and 1.8 V with the code held. The
sensor_threshold bench finds each of ten samples' sensor threshold from the
sensor's latched decision and runs the same search against it
(doc/notes/cal_sensor.rst, section 4).

| Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Calibrated residual offset, abs(mean) + 3 sigma (uV) | <= 5 (aim 2) | 2.67 | 2.35 | 2.82 | offset | extracted core |
| Calibrated residual offset at 1.62 V (uV) | <= 5 | | | 3.08 | offset | extracted core |
| Held at -40 C, 85 C, 1.62 V, 1.98 V (uV) | <= 10 | 2.73, 3.53, 4.67, 3.06 | | | offset | extracted core |
| Largest trim step of 30 samples (uV) | <= 1 | 0.344 | 0.331 | 0.483 (0.624 at 1.62 V) | offset | extracted core |
| Smallest trim full scale of 30 samples (uV) | >= 48 | 78.0 | 75.5 | 106.8 | offset | extracted core |
| Searches ended at an end code | 0 | 0 | 0 | 0 | offset | extracted core |
| Calibrated residual offset with each sample's sensor threshold, 10 samples (uV) | <= 5 | 3.20 | 2.94 | 2.90 | sensor_threshold | extracted core, sensor schematic |
| Sensor's threshold from its latched decision, abs(mean) + 3 sigma of 10 (uV) | <= 1 | 0.55 | 0.56 | 0.64 | sensor_threshold | schematic |
| Sensor's own error, first-stage estimate, abs(mean) + 3 sigma of 30 (uV) | <= 1 | 0.72 | | | sensor_error | schematic |
| Calibration time, CAL to CAL_DONE (ms) | <= 10 | 9.76 | | | logic | RTL |
| Failed cases of the logic's testbench, latches | 0, 0 | 0, 0 | | | logic | RTL |
| Span after calibration, 3 sigma part (dB) | | 34.3 | 33.5 | 35.1 | model | model |

The aim of 2 uV is not met, because the channel's noise sets the
calibrated figure (doc/notes/calibration.rst, section 3). The whole
calibration, with the logic's gate netlist driving the transistor channel,
sensor and trim, and the logic's run through the OpenROAD flow are not
built yet and stand in signoff/pending.

The RF benches set reltol = 1e-6 and vntol = 1e-10 in their own decks. In
CI the sensitivity bench and the model's transient run 6 us at a 20 ps step
and the channel bench 5 us at 20 ps, each with its RF source prewarped so
that the network sees 2.4 GHz exactly. Against the long forms (10 us at
10 ps, `make rf_long`) on the same netlist they read -0.45 % (sensitivity,
tt), +0.34 % (channel, tt) and 0.03 dB (agreement, tt) apart, at 30 to 50 %
of the CPU (doc/notes/front_end.rst, section 4.12). The sensitivity bench
reads the last 0.5 us of its transient with the rest of its tail estimated.
The channel figure is the responsivity at 5 us from the RF-off operating
point, which a 16 us run at tt on the first drawn core showed to be 87 % of
the settled output. Capacitance-only extraction leaves out the few ohms of
wire in the RF loop, so the extracted sensitivity may read 5 to 10 % high.
The loop, noise, detector, startup and nonoverlap benches use the schematic
of the blocks they need, since their rows do not depend on the core's
layout. The noise figure is an estimate from .noise, since ngspice has no
periodic noise analysis.

The model (sutchoprfdet/model.py) is run by the command bench `model`,
which simulates its blocks on the extracted core at the same corner: the
detector's DC law, RF amplitude, video resistance and switched gate load,
30 mismatch seeds of its own (7001 to 7030) for the residual offset and
the chopper ripple, a closed-loop DC sweep of the channel in each held clock
phase at the worst of those seeds for the gain and the clip level of a part
at 3 sigma of the unchopped offset, the amplifier's .noise and the video
filter's response, and one -35 dBm transient of the extracted core for the
agreement row. The diode's 1 dB point sets the span's top at every corner from 0 to 70 C
and at -40 C, and the clip of that part, ripple included, sets it at slow
and 85 C. Transients of the extracted core at five powers from -45 to
-15 dBm at tt (make span) are compared with the model's detected voltage in
doc/notes/model.rst.

The drift rows use the specification's coil, whose loss has a fixed Q of 15.
A wound copper coil's loss rises by about 0.2 %/K. The bench
drift_copper_coil, which no row reads, gives the worst drift with that coil
as 0.42, 0.46 and 0.38 dB at tt, slow and fast (`signoff sim
signoff/sutchoprfdet.toml drift_copper_coil --corner tt,slow,fast`), so a
product with such a coil should recentre the compensation
(doc/notes/front_end.rst, section 4.13).

Crossings of the passive corners against the transistor corners, run by
the two `signoff sim` commands of `make crossings` on the design as handed
in (10 offset samples a corner), met every row. The worst figures were
sensitivity 1,460 V/W, S11 -17.0 dB, CM phase margin 54.5 deg, noise
47.8 nV/rtHz, channel 42,393 V/W and residual offset 30.3 uV (ss with the
passives low, -40 C). The stretch offset of 20 uV is missed at those
crossings, which gates nothing.

## 4. Using it

Two commands cover the usual work. The first runs the whole channel at the
typical corner and prints its figures. The second is the test command that
CI runs: the pytest cases, the drawn core with its DRC and extraction, then
`signoff run` on every configuration in signoff/, then the pending list.

```
make channel
make check
```

`make layout` draws the core into build/layout/core.gds and runs both DRC
decks, and `make extracted` extracts it and writes the merged netlist that
the channel's rows simulate. `make crossings` runs the benches at the passive
corners crossed against the transistor corners. `make span` runs the model
at each corner and transients of the extracted core at five powers at tt,
and writes doc/span.csv and doc/span.png. `make temperature` runs the model
and the loop bench at -40, 0, 27, 70 and 85 C at each corner, the drift
bench once a corner and the drift_transient bench at tt at -40 and
-25 dBm. It writes doc/temperature.csv and doc/temperature.png,
the input-power error in doc/temperature_error.csv and .png, and the drift
in doc/temperature_drift.csv and .png. Both targets record failed runs in
their CSV and end in an error. `make rf_long` runs the sensitivity, channel
and model benches in their long forms (10 us at 10 ps) at every corner into
build/rf_long. `make search_study` prints the offset search's calibrated error from a Monte
Carlo of the reference search (doc/search_study.py). The model's figures at one corner are printed by
`signoff sim signoff/sutchoprfdet.toml model --corner tt`, and the drift
with a copper coil by `signoff sim signoff/sutchoprfdet.toml
drift_copper_coil --corner tt`.

## 5. Tools

The project needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog,
Verilator and Yosys, the sky130A kit
under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the
sign-off command of this machine. The plot generators in doc/ (run by
`make span`, `make temperature` and `python3 doc/curves.py --run`) also need
matplotlib, which CI does not install because it runs none of them.

The start-up calibration's logic (rtl/cal_logic.sv) is the only synthesized
logic. The command bench `logic` (`make logic`) lints it with Verilator, runs
its testbench under Icarus and synthesizes it with Yosys, and no OpenROAD
flow or slack check is run on it yet (doc/notes/cal_logic.rst). The
non-overlap generator is a transistor-level block with its own row and
planted fault. Only a run whose last line is SIGNOFF PASS
is signed off. While items stand in signoff/pending the run ends SIGNOFF
OPEN. Every package that the specification names is served here.

## 6. Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with core, channel and sutchoprfdet (the channel with its calibration sensor) as the levels above |
| rtl/ | the SystemVerilog of the calibration logic |
| layout/ | the Magic script of the core, its KLayout DRC run, the finger merge, the clock-coupling table and the layout picture's generator |
| benches/ | one ngspice deck a bench; benches/model holds the block decks of the model bench |
| signoff/ | the sign-off configurations of the channel and the core, the locked limits, the crossings configuration and the pending list |
| sutchoprfdet/ | measurement code called by the benches, the channel model and its bench |
| tests/ | pytest cases; tests/cases holds inputs written here; tests/faults the planted faults; tests/logic the testbench of the calibration logic |
| doc/ | datasheet, design review table, design notes, and the plots with their generators (curves.py, sweeps.py, layout/render.py) and the area estimate (area.py), and the offset search's Monte Carlo (search_study.py) |
