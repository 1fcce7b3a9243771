=================================
Start-up offset calibration logic
=================================

1. Design
=========

cal_logic (rtl/cal_logic.sv) runs the start-up offset search of the channel
on its 50 kHz chopper clock. On a rising edge of CAL, with RF off, it powers
the offset sensor, searches a signed trim code over the sensor's decisions,
holds the result on the trim DAC until the next CAL and raises CAL_DONE. The
search is that of sutchoprfdet/calibration.py (function ``search``), and the
testbench holds the logic to it decision by decision.

The search starts at code 0. Four coarse decisions of 8 periods each move the
code by 128, 64, 32 and 16. Then 64 walk decisions of 6 periods each move it
by 8, clamped to +/-255, and the code after each walk step is added to a 16-bit
sum. The result is (sum + 32) >>> 6, the mean rounded half up. DEC = 1 means
that the channel's mean output is positive, and the code then moves up,
because a positive code lowers the output. A result of +/-255 (an end code)
is not applied. The code returns to 0 instead, and CAL_FAIL rises with
CAL_DONE.

The code is held in sign-magnitude registers that drive the trim DAC
directly, so every output of the block is a flip-flop. The next code is
formed in two's complement and converted back, and -0 never appears. The
sensor outputs double as the sequence state (idle, warm-up, reset/compare and
integration), with a 3-bit period counter whose two low bits give SNS_SWAP and a
7-bit decision counter. The design has 45 flip-flops and no latch.

The search averages the walk, so on a noiseless channel it settles into a
cycle between two codes 8 apart and the result is their midpoint. The result
then lies up to 4 codes from the null (an offset of 37.3 codes gives 36, one
of -0.5 gives -4). Decision noise dithers the walk. The channel's own noise
gives a walk decision a sigma near 15 codes at tt, and the search's error
then has a sigma near 2.5 codes (calibration notes, section 3).

2. Timing
=========

All timing is counted in rising CLK edges. CAL passes through a two-stage
synchroniser and an edge detector, so the search starts at the third edge
after CAL is first sampled high. The periods of one calibration are listed
below.

=====================  ===========  =========================================
Part                   Periods      Outputs
=====================  ===========  =========================================
Synchroniser           2            sensor idle
Warm-up                1            SNS_EN
Each decision          1 + n        SNS_RST for 1, then SNS_INT for n
                                    (n = 8 coarse, 6 walk)
Final reset/compare    1            SNS_RST
Total                  488          CAL_DONE rises at the edge that ends it
=====================  ===========  =========================================

CAL_DONE therefore rises exactly 488 edges after the first edge that samples
CAL high, which is 9.76 ms at 50 kHz. From the CAL pin this is 488 to 489
periods, depending on where CAL rises within the period.

Each reset/compare period latches the comparator from the integration before
it while CLK is high, and resets and auto-zeroes the integrator while CLK is
low. DEC is sampled at the edge that ends the period, so the first
reset/compare period (which has no integration before it) is not sampled.
SNS_SWAP is the exclusive OR of the two low bits of the period within the
integration, so a decision runs straight and crossed in the order 0 1 1 0
0 1 (six periods) or 0 1 1 0 0 1 1 0 (eight). The sensor swaps its input and
output together, and this order cancels the charge that the swap carries
across its integrating capacitors at the peaks of its own offset ramp,
fully over eight periods and to one peak over six (sensor notes).

The trial code changes at the edge that samples the decision, because no
earlier edge knows it. That edge also starts the next integration, so the
channel settles with the new code during the first integration period
(SNS_SWAP = 0), not during the reset/compare period ahead of it. A settling
period ahead of each integration would need one more period a decision and
556 periods in all, so it was not added. The sensor's own design must take
the settling error of the first period into account.

3. Ports
========

The ports are listed below. Every output changes just after a rising CLK
edge, or at once when RESET_N falls.

============  =====  ========================================================
Port          Dir    Function
============  =====  ========================================================
clk           in     50 kHz chopper clock, rising edges only
reset_n       in     asynchronous assert, released after two CLK edges
cal           in     a rising edge starts (or restarts) the calibration
dec           in     comparator decision, 1 for a positive mean output
trim_sign     out    code sign, 1 for negative
trim_mag      out    code magnitude, 8 bits
sns_en        out    sensor powered, warm-up to the last reset/compare period
sns_rst       out    reset/compare period
sns_int       out    integration, exactly n periods
sns_swap      out    input swap of the sensor during integration
cal_done      out    search ended, the code is the result
cal_fail      out    result was an end code, the code is 0
============  =====  ========================================================

4. Special cases
================

A comparator stuck at either level drives the walk to an end code, so the
search ends with CAL_DONE, CAL_FAIL and code 0 at the same 488 edges. An
input beyond the trim's range, such as RF present during the calibration,
ends the same way. No input to DEC can stop CAL_DONE from rising.

A CAL rising edge during a calibration restarts it from code 0 with CAL_DONE
low, and CAL_DONE then rises 488 edges after the new edge. The CAL
synchroniser is set while in reset, so a CAL held high through reset starts
nothing, and only a rising edge after the release does.

RESET_N low clears the code, CAL_DONE, CAL_FAIL and the sensor outputs at
once, with or without a clock. The release passes through two flip-flops, so
the logic leaves reset at the second rising edge after RESET_N rises. Before
the first CAL the code is 0.

If CLK stops during a search, nothing changes while it is stopped. CAL_DONE
stays low, so a trial code is never reported as calibrated. When CLK
returns the search carries on from where it stopped, and CAL_DONE rises
after the same 488 edges, however long the stop. RESET_N while CLK is
stopped clears the code and ends the search, and the logic stays idle until
the next CAL. This follows from a design that is fully synchronous apart
from its reset, and it was kept because a timer on a second clock would be
a second clock domain for one corner case.

5. Verification
===============

The testbench (tests/logic/cal_logic_tb.sv) reads its cases from a file
that ``python3 -m sutchoprfdet.cal_cases`` writes from the reference search.
Its sensor model answers each decision from the offset in code units plus a
per-decision error, as offset + error - code > 0, or holds DEC stuck. DEC is
unknown (X) at every time except from the falling edge of a reset/compare
period to just after the edge that ends it. The model checks every period:
the trial code of each integration against the reference, the integration
length, SNS_SWAP, the order of warm-up, reset/compare and integration, a
code that moves during an integration, -0 and unknown outputs. Each
calibration is checked for CAL_DONE at exactly 488 edges (a hang ends at
600), for 68 decisions, for the code and CAL_FAIL of the reference, and for
the code held 20 periods later. The cases are listed below.

=======================  ===================================================
Case                     Purpose
=======================  ===================================================
reset_unknown            no unknown output in or after reset, code 0 before
                         the first CAL
offset_plus, _minus      offsets of +37.3 and -37.3 codes
small_plus/minus_noisy   +/-5.4 codes with the same seeded error sequence
half_code                -0.5 codes, midway between two codes
inside_high/low_end      +/-245.7 codes, results of +/-244 without a fail
end_high, end_low        +/-1000 codes, driven to both ends
order_ups/downs_first    the same 40 ups and 24 downs of the walk in two
                         orders (results 189 and 25)
coarse_order_a, _b       the same coarse decisions in two orders
stuck_high, stuck_low    DEC held at 1 and at 0, then a reset clears
                         CAL_FAIL
rf_present               +400 codes, beyond the trim's range
rf_rises_mid_search      +400 codes added from decision 40
cal_during_search        a second CAL edge 200 edges into the search
reset_during_search      RESET_N 250 edges in, then a full calibration
clock_stops              CLK held high for 50 periods, 300 edges in
reset_while_stopped      CLK held low, RESET_N pulsed while stopped, 600
                         idle edges, then a full calibration
=======================  ===================================================

``python3 -m sutchoprfdet.logic_bench`` lints the RTL with Verilator
(``--lint-only -Wall``), writes the case file afresh from calibration.py,
runs the testbench under Icarus 13 and synthesizes the RTL with Yosys 0.69
(``read_slang``, ``synth``). It stops with an error on a missing tool, a
tool's error, a missing report line, a case count other than the file's
plus one, an undriven net or a constant output. Its results on the present
RTL are listed below, as printed by
``signoff sim signoff/sutchoprfdet.toml logic --out build/logic`` at tt, slow
and fast, where the rows logic_failures, logic_latches and calibration_time
were met.

==============  ======
Figure          Value
==============  ======
failures        0
cases           22
calibration_ms  9.76
latches         0
cells           426
flops           45
==============  ======

calibration_ms is the longest CAL to CAL_DONE time of the cases at 50 kHz,
which the row calibration_time holds to 10 ms.

The cell count is that of Yosys's generic gates. A trial mapping onto
sky130_fd_sc_hd at tt, 25 C (dfflibmap and abc only, no flow) of the first
cut, whose code had seven magnitude bits, gave 349 cells and 2904 um2, of
which its 42 flip-flops took 1055 um2. It was not repeated on the present
RTL.

The planted fault (tests/faults/cal_logic_no_fail_return.patch) raises
CAL_FAIL but leaves the end code on the trim. Applied to a copy, it gave
failures = 5 (end_high, end_low, stuck_high, stuck_low and rf_present).
The same testbench also runs under Verilator 5.046 (``make
logic_verilator``) with failures = 0 and cases = 22, but Verilator is
two-state, so its unknown-output checks are void.

Mutations of the first cut's RTL (seven magnitude bits, walk step 4),
each applied to a copy, were all caught (the walk without its clamp, the
mean without its rounding, a walk step of 8, a coarse integration of 7
periods, an inverted SNS_SWAP, an inverted DEC and a fail check for the high
end alone). They were not repeated on the present RTL.

6. Failures met
===============

Icarus 13 returns 1 from ``$isunknown`` of a concatenation whatever its
bits, so the reset case failed on known outputs. The testbench compares the
XOR reduction of the outputs with x instead.

Icarus returns 0, not -1, from ``$fscanf`` at the end of the case file, and
the testbench stopped on a case that could not be read. It now ends at a
count of 0 when ``$feof`` is set.

A variable named ``before`` stopped the compilation, because it is a
SystemVerilog keyword. It is named ``frozen``.

The clock_stops case first read CAL_DONE at 487 edges, because the
testbench waited for a rising edge that its own count did not see before it
stopped the clock. The stop now starts from the edge already counted.

The bench runner first took its own run folder's name for an undriven-net
warning, because the folder of the pytest case contained the word. It now
reads only Yosys's warning lines.
