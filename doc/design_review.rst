Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they
could show. A second review of the plan and the specification added the last
two cases. Each row gives the failing case, its severity, the fix (or the
reason for none) and the row, bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A zero-bias diode-connected nfet_01v8_lvt gives RV of hundreds of
       megohms (gigohms at ss and 0 C), far above 1 MOhm.
     - serious
     - Gate coupled to the drain by a MIM capacitor and biased in subthreshold
       from a replica fed with a PTAT current; drain and source stay at 0 V.
     - video_resistance row at 0 C; detector bench prints RV at 27 and 70 C
   * - 2
     - A grounded divider puts its taps at 14 mV, and the ratio mismatch of
       the two sides gives an unchopped input error of about 165 uV sigma.
     - serious
     - Floating divider between OUTP and OUTN with its midpoint as the CMFB
       sense; the feedback pair works near VCM.
     - offset row, 30 samples at each corner, and offset_low_supply
   * - 3
     - The folding sinks' flicker and channel noise were left out of the
       noise budget.
     - serious
     - Sinks of 660 um^2 in strong inversion; the first .noise run showed
       them at 51 nV/rtHz (amplifier notes, entry 5) before the change.
     - noise row at every corner
   * - 4
     - RF benches would have run for hours with the whole channel at 10 ps.
     - serious
     - The sensitivity bench runs 3 us and the channel bench a 5 us window
       around one chopper edge, at 20 ps, from the RF-off operating point.
       A 20 ps step reads the detected voltage low (front-end notes,
       section 4.8), so both rows are lower bounds.
     - bench minutes in the configuration; CI prints its wall time
   * - 5
     - At the slow corner the output could not carry the span with NMOS
       followers and small pairs.
     - serious
     - nfet_01v8_lvt followers, VCM near 0.40 V, pairs of 400 um^2 a device.
       The loop bench prints the output clip level (0.72 V differential at
       the slow corner, above the 0.5 V of the diode's 1 dB point).
     - loop bench figure clip_v; span row (model, not built yet)
   * - 6
     - Reading the offset at the filter output would see the filter's
       initial charge.
     - serious
     - The offset is read at OUTP - OUTN, mean over whole chopper periods
       after 30 us of settling.
     - offset row; pytest cases of the period mean
   * - 7
     - A noise bench under KLU would read wrong.
     - minor
     - The noise bench sets `.options sparse` and fails unless a lone
       res_high_po gives its 4 k T R density within 2%.
     - noise bench
   * - 8
     - Part of the first-cut match range had no L-section solution, and a
       network Q of 6.4 failed S11 at ff.
     - minor
     - Ra + Rcoil of 39.6 Ohm, network Q near 3, match chosen for the worst
       of three corners.
     - s11 row at every corner
   * - 9
     - The plan's detected 12 mV top was the -0.7 dB point, not the 1 dB
       point.
     - minor
     - The model will use the exact Bessel-function law.
     - span row (model, not built yet)
   * - 10
     - The video node carries about 7 pF, so it settles more slowly than
       planned.
     - minor
     - Cblk 2.9 pF and Cv 0.5 pF; RV lowered to about 110 kOhm; RF benches
       start from the RF-off operating point.
     - sensitivity and channel rows
   * - 11
     - The top current sources' unchopped offset is near 0.45 mV sigma.
     - minor
     - CH_top chops them; the cascodes above both demodulators were made
       large because their mismatch is not chopped (amplifier notes,
       entry 7).
     - offset row
   * - 12
     - The residual offset follows the clock's duty cycle as Vos (2D - 1),
       and no figure told the user how exact the clock must be.
     - serious
     - The datasheet gives CLK a duty tolerance of 50 +/- 0.1 %, and the
       offset bench is run at both ends of it.
     - offset_duty_low and offset_duty_high rows, 30 samples at tt
   * - 13
     - An RF bench started from an initial condition near the expected
       answer could report its own preset and pass a weak detector.
     - serious
     - No RF bench uses .ic. The RF-on transient starts from the RF-off
       operating point, so incomplete settling reads low.
     - sensitivity and channel benches
