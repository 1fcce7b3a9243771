Clocking and chopper switches
=============================

1. Design
---------

The non-overlap generator is a cross-coupled NOR pair. Each NOR is released
by the clock and by a delayed copy of the other phase, taken from that phase's
complement output through a res_high_po of 130 um (w = 0.35 um) into a
cap_mim_m3_1 of 7 x 7 um and an inverter. The dead time is therefore an RC
delay and follows the resistor and capacitor corners more than the transistor
corner. Each true output is two inverters from its NOR. Each complement output
is an always-on transmission gate and an inverter, so both are two stages from
the NOR and cross within 40 ps of each other at tt and ss.

The input chopper has NMOS switches of W = 0.42 um, L = 0.15 um. At the 0 V and
0.40 V inputs the PMOS never turns on (its source-gate voltage is at most
0.40 V), so each PMOS only couples its gate edge into the nodes through its
overlap capacitance. Its width sets the charge balance with the NMOS channel
charge. The folding chopper uses NMOS of W = 4 um, L = 0.15 um (amplifier
notes, entry 11).

The nonoverlap testbench gave the results below (schematic, six kit loads as
in the channel).

==================  ======  ======  ======
Figure              tt      slow    fast
==================  ======  ======  ======
nonoverlap_ns       10.22   13.80   7.73
p1_duty_pct         49.949  49.931  49.962
p2_duty_pct         49.949  49.931  49.961
clock_power_uw      0.074   0.045   0.49
==================  ======  ======  ======

With a clock duty of 30% at tt the phases read 29.95% and 69.95%, so both
phases lose the dead time alone and the two gaps stay equal.

2. Charge injection
-------------------

The net charge that one NMOS switch and its PMOS leave on a 2 pF output at
turn-off was read at tt with the input at 0 V behind 270 kOhm.

========  ==========  ==========
PMOS W    at 0 V      at 0.40 V
========  ==========  ==========
0.42 um   -0.42 fC
1 um      -0.32 fC    -0.19 fC
2 um      -0.16 fC    -0.04 fC
3 um      -0.02 fC    +0.12 fC
========  ==========  ==========

W = 3 um is used in both instances, because the signal chopper works through
the larger source resistance. With ten mismatch seeds at tt (both inputs at
0 V behind 270 kOhm, 2 pF loads, gear integration) the demodulated output
error (the one that reaches the amplifier as offset) was -0.04 uV mean and
0.76 uV sigma, which is 0.03 fC sigma of equivalent charge mismatch. The plain
mean of the output difference was 0.36 uV sigma. The demodulated error moved
by under 20% when the NMOS was made 5 times wider or 7 times longer, so the
switch size is not what sets it at this level.

3. Failures met
---------------

A chopper_tg parameter called ``ln`` stopped the netlist with "Expression err:
ln", because ngspice reads it as the natural logarithm. The sizes are now
plain numbers.

``min(a, b, c)`` in a control block is refused ("no function as min with that
arity"). The nonoverlap testbench keeps the smallest gap with ``if``
statements.

res_generic_po has no body terminal. Giving it three nodes failed with "Too
many parameters for subcircuit type".

Without a maximum step ngspice stretched the transient step to about 1 us, too
coarse for the 0.5 us decay of an injected charge. The injection runs use a
20 ns step limit and the testbench 50 ns. A 10 ns run of the testbench moved
clock_power_uw by 0.5%.

With trapezoidal integration at reltol = 1e-4 the high-impedance chopper inputs
rang from step to step, and sampled points showed a false 25 uV input
difference. Gear integration or reltol = 1e-6 removed it and changed the
demodulated error by under 0.6 uV.

Widening the complement drivers to W = 2 / 4 um to match the heavier PMOS load
on p1b made the skew between p1 and p1b worse (-100 ps against -80 ps at ss),
because the transmission gate then drove a larger gate. Widening the
transmission gate to 0.84 / 1.68 um with the drivers at 1 / 2 um brought it to
-40 ps.
