# sutchoprfdet

sutchoprfdet is a 2.4 GHz RF power detector with a chopper-stabilized readout
for the transmit power-control loop of a low-power radio, on SKY130 at 1.8 V
(1.62 to 1.98 V, 0 to 70 C). A zero-bias nfet_01v8_lvt detector and its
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
The difference VREF - VDET drives the signal pair of the FDDA through a CMOS
chopper. A floating res_high_po divider (92/3 units) feeds the output back
to the second PMOS pair through a second chopper. A demodulating NMOS chopper
at the folding nodes and a PMOS chopper at the top current sources bring the
signal back to DC and move every offset ahead of them to 50 kHz.

```
 RF --[match]-- RFIN --[detector + twin]-- VDET, VREF --[CH_in]--+
                                                                 |   signal pair
                               FBP, FBN --[CH_fb]-- feedback pair+-- DA, DB --[CH_fold]-- cascodes -- OA, OB
                                  ^                                                 (CH_top at the top sources)
                                  |                                                         |
                                  +---- floating divider <-- OUTP, OUTN <-- lvt followers <-+
                                                                  |
                                                     video filter, 1 kHz --> VOP, VON
 CLK (50 kHz) --> non-overlap generator --> P1 P1B P2 P2B      bias: beta multiplier, start-up, VCM, VGB replica
```

## 2. Ports

The channel subcircuit (spice/channel.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RF | input | 2.4 GHz input from a 50 ohm source |
| CLK | input | 50 kHz chopper clock, CMOS levels, duty cycle 50.0 +/- 0.1 % |
| VOP, VON | output | filtered differential output, about 0.4 V common mode |

The residual offset follows the clock's duty cycle D as the unchopped offset
times (2D - 1). The duty tolerance above is what the offset rows are run at.
A clock taken from a divide-by-two flip-flop meets it.

## 3. Results

The figures below are from one `signoff run signoff/sutchoprfdet.toml`
made on 2026-12-23 before the closing CI run, on the schematic (transistors
with junction areas and estimated wire loads). None is from an extracted
layout yet, and none from the model, which is not written yet. Corners: tt
(1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and
fast (ff, 1.98 V, 70 C, low).

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Sensitivity at -40 dBm (V/W) | >= 800 | 2,620 | 2,155 | 2,910 | sensitivity |
| Video resistance at 0 C (kOhm) | <= 1000 | 124 | 140 | 107 | detector |
| Worst S11, 2.400 to 2.4835 GHz (dB) | <= -10 | -22.2 | -14.4 | -15.4 | s11 |
| Closed-loop gain at 100 Hz (dB) | 29.5 to 30.5 | 30.22 | 30.22 | 30.20 | loop |
| Differential phase margin (deg) | >= 60 | 88.9 | 89.0 | 88.8 | loop |
| Common-mode phase margin (deg) | >= 45 | 54.5 | 55.3 | 56.0 | loop |
| Noise at 50 kHz, unchopped, .noise estimate (nV/rtHz) | <= 60 | 50.4 | 52.5 | 49.1 | noise |
| Smallest bias current after a supply ramp (uA) | >= 0.25 | 1.00 | 0.81 | 1.32 | startup |
| Residual offset, 30 samples, abs(mean) + 3 sigma (uV) | <= 50 | 26.1 | 29.0 | 29.9 | offset |
| Residual offset at 49.9 % and 50.1 % clock duty (uV) | <= 50 | 28.7, 26.5 | | | offset_duty_low, offset_duty_high |
| Residual offset at 1.62 V (uV) | <= 50 | | | 42.4 | offset (row offset_low_supply) |
| Channel responsivity at -30 dBm (V/W) | >= 23,880 | 76,005 | 59,404 | 86,294 | channel |
| Non-overlap of P1 and P2 (ns) | >= 2 | 10.2 | 13.8 | 7.7 | nonoverlap |
| Power (uW) | <= 180 at tt | 85.7 | | | power |

The power bench was also run by `signoff sim` at the other corners, outside
the sign-off and before the last resizing of the folding sinks, and gave
61.6 uW slow and 124.4 uW fast. The sensitivity and
channel figures are lower bounds, because the 20 ps time step reads the
detected voltage low (doc/notes/front_end.rst, section 4.8) and because each
RF-on run starts from the RF-off operating point. The noise figure is an
estimate from .noise, since ngspice has no periodic noise analysis. The
stretch goal of 20 uV offset is missed at every corner. The span and model
agreement rows are not measured, because the model does not exist yet.

## 4. Using it

Two commands cover the usual work. The first runs the whole channel at the
typical corner and prints its figures. The second is the test command that
CI runs: the pytest cases, then `signoff run` on every configuration in
signoff/, then the pending list.

```
make channel
make check
```

`make temperature` reruns the detector and loop benches at 0, 27 and 70 C at
each corner.

## 5. Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy and pytest, and `signoff`, the sign-off command of this machine. Only a
run whose last line is SIGNOFF PASS is signed off. While items stand in
signoff/pending the run ends SIGNOFF OPEN. Until the core is drawn and
extracted, the rows that the specification judges on extracted transistors
(sensitivity, offset, s11) read "met on the schematic" and are not signed off.
Every package that the specification names is served here.

## 6. Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with core and channel as the levels above |
| benches/ | one ngspice deck a bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sutchoprfdet/ | measurement code called by the benches |
| tests/ | pytest cases; tests/cases holds inputs written here |
| doc/ | design review table and design notes |
