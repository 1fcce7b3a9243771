Design review
======
The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they
could show. A second review of the plan and the specification added cases 12
and 13. A review of the first cut and of the plan for the drawn core added
cases 14 to 20, and a review of the drawn core, the model and the
datasheet added cases 21 to 25. A review of the plan for the compensated
detector and the calibration added cases 26 to 29. A review of the
compensated detector and of the channel from -40 to 85 C added cases 30 to
33, and a review of the calibration on mismatch samples added case 34. Each
row gives the failing case, its
severity, the fix (or the reason for none) and the row, bench or test that
covers it.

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
     - Both benches start from the RF-off operating point with a fixed
       10 ps step (row 14). The sensitivity bench runs 10 us and reads the
       last 0.5 us, and its post-processing estimates the rest of the
       geometric tail from three 0.5 us windows and prints it beside the
       figure (0.9, 1.6 and 0.3 % at tt, slow and fast). The channel bench
       reads a 3 to 5 us window around one chopper edge and names the figure
       the responsivity at 5 us (row 15).
     - bench minutes in the configuration; CI prints its wall time;
       sensitivity_unsettled_pct of the sensitivity bench
   * - 5
     - At the slow corner the output could not carry the span with NMOS
       followers and small pairs.
     - serious
     - nfet_01v8_lvt followers, VCM near 0.40 V, pairs of 400 um^2 a device.
       The model takes the clip level from a closed-loop DC sweep of the
       channel in each held clock phase, read for a part at 3 sigma of the
       unchopped offset of its 30 seeds (0.54 V differential at slow,
       ripple included), and sets the span's top at the lower of clip and
       diode compression. The clip sets it at every corner (-20.0, -21.7
       and -19.4 dBm at tt, slow and fast). The span is 29.4 dB at slow
       (model notes, section 2.5).
     - span row (model bench, every corner), which prints the clip level and
       which limit sets the top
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
     - The model solves the exact zero-current condition on the device's
       own simulated DC current along its gate-drain coupling. For an
       exponential device this is the Bessel-function law, whose 1 dB point
       lies at 2.02 n VT with the gate tied to the drain (pytest case).
       Transients of the extracted core at five powers from -45 to -15 dBm
       at tt lie within 0.11 dB of it (make span).
     - span row; tests/test_model.py; doc/span.png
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
   * - 14
     - At reltol = 1e-4 the detected voltage of an RF transient depends on
       the time step (-40 dBm read 264, 290 and 328 uV at 20, 5 and
       2.5 ps), so the RF figures were neither converged nor lower bounds.
     - serious
     - The sensitivity, channel and model transient decks set
       reltol = 1e-6 and vntol = 1e-10 themselves with a fixed 10 ps step.
       Halving it moved the sensitivity by 0.33% and the channel by 0.22%.
       The model's detector law is the quasi-static law at small signal, and
       its detected voltage at -35 dBm agrees with the extracted core's
       settled transient within 0.2 dB (0.08, 0.01 and 0.18 dB at tt, slow
       and fast).
     - sensitivity row on the extracted core; agreement row (model bench)
       at every corner
   * - 15
     - The channel bench's 3 to 5 us window is not settled, because the
       closed loop follows the detector and its gate tail.
     - minor
     - One 16 us run at tt on the extracted core showed the window holding
       87% of the settled output. Settling to 1% needs about 13 us of RF,
       beyond the bench's 15 minutes, so the channel figure is named the
       responsivity at 5 us from the RF-off operating point.
     - channel_typical and channel rows; front-end notes, section 4.8. The
       model's -35 dBm transient adds the rest of its geometric tail through
       three 0.5 us windows to its 10 us value and prints that rest
       (1.6% at slow), so the agreement row compares settled figures.
   * - 16
     - Extraction adds capacitance at the detector drain and at the node
       between DC block and attenuator that the schematic leaves out, which
       detunes the match and lowers the sensitivity.
     - serious
     - The extracted capacitance (88 fF drain to VSS, 14 fF drain to drain,
       44 fF at the gate, 21 fF before the attenuator) was read from the
       netlist and the drain pads cut from 9 to 3.8 um in both branches.
       S11 still read -9.2 dB at slow, so the match outside the core was
       re-centred on the extracted core (layout notes, section 4).
     - s11 row of signoff/core.toml and of the channel's configuration,
       extracted, at every corner
   * - 17
     - The offset at ff and 1.62 V had 7.6 uV of margin, and extraction
       reassigns every device's mismatch draw.
     - serious
     - The term that grew at the low supply was found by regressing the 30
       samples on each device's threshold: the NMOS cascodes and the
       demodulator switches' on-resistance. The switches were widened to
       4 um and the cascodes doubled (amplifier notes, entry 11). A second,
       disjoint set of 30 seeds read within 1 uV. Two builds of the layout
       list their devices in the same order.
     - offset_low_supply row on the extracted core; second seed set in the
       amplifier notes
   * - 18
     - Clock coupling onto the pair gates sets offset as 2 f R dC V, and the
       planned array gave the two signal-pair gates different routes.
     - serious
     - Each pair in its own cross-coupled quad, the input choppers mirror
       images, clock lines from outside the arrays, gate routes shielded.
       The extracted coupling of every clock net to GSP and GSN, and to GFP
       and GFN, is equal to the five digits that Magic writes.
     - coupling table in the layout notes (layout/coupling.py); offset rows
       on the extracted core
   * - 19
     - With every finger its own instance the extracted core holds 356
       MOSFETs, which the RF benches cannot carry inside the CI.
     - serious
     - The project's own extracted netlist merges the fingers of each
       connection into devices of the schematic's unit by summing W and
       drops the shorted dummies (36 MOSFETs, every capacitor kept, checked
       against the schematic by signoff). No `m=` is used. One device a
       connection was tried first and raised the detector's RF loss through
       the kit's body-resistance network (layout notes, section 5).
     - CI wall time printed by .ci/run; tests/test_merge_fingers.py; the
       model bench, with its 30 offset seeds and one 10 us transient, took
       10 minutes at slow against its 15
   * - 20
     - The s11 bench instantiated the detector directly and would have kept
       the schematic once the core was listed.
     - serious
     - Every bench behind an extracted row (sensitivity, offset, s11,
       channel) instantiates the core, directly or through the channel, and
       no child of the core is a listed cell of the channel's
       configuration. The loop, noise, detector, startup and nonoverlap
       benches include the children's schematics themselves.
     - notes of each extracted row in the sign-off report
   * - 21
     - The NMOS cascodes sit after the demodulating chopper and are not
       drawn. A systematic threshold difference between them from the
       layout is not in the 30 mismatch samples and would turn into offset
       that is not chopped.
     - serious
     - The cascode_step bench steps one cascode's threshold by 1 mV and
       reads 22.7 uV per mV at tt, 35.7 at ff, 70 C and 1.62 V (where
       0.70 mV takes the low-supply row's margin) and 50.8 at 85 C. Scratch runs showed the
       cascode bias already at the best folding node voltage for the low
       supply, so the amplifier is unchanged (amplifier notes, entry 13).
       The cascodes, sinks and top sources are to be drawn in common
       centroid with dummies with the amplifier's layout, and the start-up
       calibration removes a static term.
     - cascode_step bench (`signoff sim`, not a row) at tt, slow and fast
       and at ff and 1.62 V at 70 and 85 C; tests/test_post.py; the
       amplifier's layout later
   * - 22
     - The ripple and clip figures came from about a 1 sigma part: the
       model took them at the worst of its ten seeds, whose unchopped
       offsets spread less than the rows' 30 samples. A 3 sigma part shows
       more than twice the square wave and lowers the clip-set top of the
       span at slow.
     - serious
     - The model runs 30 seeds of its own and reads ripple and clip at
       abs(mean) + 3 sigma of their unchopped offsets, from the clip deck's
       held phases shifted by that offset (model notes). The figures are
       printed and labelled as 3 sigma figures, and the span at slow was
       rechecked.
     - span row and span_wide rows; model bench figures ripple_3sigma_mv
       and clip_level_3sigma_mv; tests/test_model.py; datasheet sections 6
       and 7
   * - 23
     - The residual offset is uncorrelated with the pairs' unchopped offset,
       so a trim of the pairs' offset or a ripple loop would leave the
       residual where it is.
     - serious
     - The start-up calibration must sense the residual offset itself. It is
       not built yet and stays in signoff/pending.
     - calibration rows, when the calibration is built
   * - 24
     - The four video filter capacitors had their bottom plates on VON, so
       the bottom plate's capacitance to the substrate loaded one side and
       would turn output common mode into a differential error above the
       corner.
     - minor
     - Two capacitors have the bottom plate on VOP and two on VON. The loop
       bench at tt printed the same gain and phase margins before and
       after, because the kit's MIM model has no bottom-plate capacitance
       (amplifier notes, entry 14).
     - spice/video_filter.spice; loop rows; an extraction of the filter
       when it is drawn
   * - 25
     - The datasheet's load rule of 300 MOhm gave 1.14 % with two sources
       of 1.71 MOhm, and row 4 still described 3 us windows at 20 ps and
       lower bounds.
     - minor
     - The load rule is at least 350 MOhm (0.98 % with 1.71 MOhm a side),
       and row 4 describes the present RF benches.
     - datasheet, sections 4 and 6; row 4 of this table
   * - 26
     - The calibration would decide on noise. Eight periods of integration
       carry e_n / sqrt(2 T) = 4.6 uV a decision, so a binary search would
       end about as far from the null as the untrimmed offset, while a
       noiseless search would read about 1 uV.
     - serious
     - The decisions are sized from .noise. Four short coarse decisions
       are followed by 64 walk decisions of six periods whose codes are
       averaged, 9.76 ms in all. The offset bench's trim search adds to
       each decision a seeded error of its own sigma from .noise at the
       corner and the detector's source resistance (calibration notes,
       sections 3 and 4). The noise, not the trim, sets the calibrated
       figure of 2.3 to 3.1 uV, so the aim of 2 uV is not met.
     - offset_calibrated rows; calibration_time row; make search_study.
       The noise inside the whole mixed-signal loop is not run yet.
   * - 27
     - Shaping the detector's inversion level to compensate its drift would
       pull RV down to about 100 ohm, into the match, and S11 to about
       -4 dB.
     - serious
     - The compensation acts on the video side instead. A subthreshold
       nfet_01v8_lvt shunt between VDET and VREF, with its gate from a
       threshold-referenced loop less a PTAT share, divides the detected
       voltage more when cold. It adds no RF element, so RV and S11 are
       those of the uncompensated core (front-end notes, section 4.10).
       The drift bench's -25 dBm point is judged beside -40 dBm, and the
       drift_transient bench takes a shorter window and a coarser step
       whose bias cancels in the ratios, shown once against the 10 ps
       sensitivity bench.
     - drift and drift_transient rows; s11_wide and video_resistance_cold
       rows
   * - 28
     - The calibration could hang or leave a half-searched code, with a
       stuck comparator, RF at the input, a new CAL or RESET_N during the
       search, or a stopped clock.
     - serious
     - CAL_DONE rises a fixed 488 periods after CAL, whatever DEC does. A
       result at an end code returns the code to zero with CAL_FAIL. A new
       CAL restarts, RESET_N clears at once, with or without a clock. A
       stopped clock freezes the search with CAL_DONE low, so its trial
       code is never reported as a result, and the search completes when
       the clock returns (logic notes, section 4). The datasheet limits RF
       at the detector during CAL to -66 dBm, one step of the trim.
     - logic_failures row (cases stuck_high, stuck_low, rf_present,
       rf_rises_mid_search, cal_during_search, reset_during_search,
       clock_stops, reset_while_stopped); calibration_fail row
   * - 29
     - The code is set once and then held over -40 to 85 C and 1.62 to
       1.98 V, and a trim that does not follow the offset's dominant term
       would drift away from it.
     - serious
     - The trim acts on the NMOS cascode gates, through the same conversion
       as the cascodes' threshold difference. Its step is PTAT with the bias
       current. With the code found at 27 C and 1.8 V held, the tt samples
       read at most 4.7 uV (calibration notes, section 5).
     - offset_calibrated_held rows at -40 and 85 C and at 1.62 and 1.98 V
   * - 30
     - The drift held only at nominal devices. Over 30 mismatch samples the
       drift bench read abs(mean) + 3 sigma of 0.47, 0.60 and 0.55 dB at
       tt, slow and fast, because the shunt's current was the loop current
       less a PTAT share of 65 to 87 %, which multiplied each small
       mirror's error several times.
     - serious
     - Loop mirrors of 144 um^2, a vbn diode of four unit areas, a PTAT
       share of a quarter, and a 7.5 x 3 um shunt with a replica of sixteen
       of its units. The attenuation at 27 C falls from 0.77 to 0.63
       (front-end notes, section 4.13).
     - drift_mismatch row, 30 samples at every corner, on a reduced drift
       deck shown against the full bench on the same samples; drift row
   * - 31
     - The match's coil loss has no temperature coefficient, while a copper
       coil's rises by about 0.2 %/K with the same sign as the residual
       drift.
     - minor
     - The coil's coefficient is a parameter of the match (coil_tc, zero by
       default). The rows keep the specification's fixed-Q coil, the
       datasheet gives the drift with a copper coil beside it, and the notes
       advise recentring for a copper coil.
     - drift_copper_coil bench (no row); datasheet, section 8
   * - 32
     - The -25 dBm drift came from the model's law alone, whose loaded law
       reads low against the transistors near the top of the span.
     - minor
     - make temperature runs the drift transient at -25 dBm as well
       (bench drift_transient_25dbm) and draws both powers' points on the
       error curve; the model notes give the difference from the model.
     - make temperature
   * - 33
     - The tightest rows of the range from -40 to 85 C had little margin.
       Noise at ss, 1.62 V and 85 C read 59.4 nV/rtHz against 60, and the
       offset at ff, 1.62 V and 85 C read 41.0 uV on the rows' samples
       against 50, about two standard errors, while every added device
       redraws the samples.
     - serious
     - Tails at 15 uA and sinks to match, for more gm in the signal pair
       and more drain-source voltage for it when hot. NMOS cascodes of
       twice the area at half the W/L, which lowers the folding nodes and
       the sigma of the cascodes' threshold difference, and a longer CMFB
       pair for the CM phase margin. The noise there reads 51.2 nV/rtHz,
       the offset 22.9 uV on the rows' seeds and 16.1 uV on seeds 20001 to
       20030, and the power 111.6 uW at tt (amplifier notes, entry 17).
     - noise_wide row; offset_hot_low_supply row; cascode_step bench at
       ff, 1.62 V and 85 C
   * - 34
     - At ff, 1.98 V and 70 C the sensor's decision lay up to 83 uV from
       zero on mismatch samples.
     - serious
     - Comparator plates on vbnc through integration; static latch with a
       keeper; larger pair.
     - sensor_threshold and offset_calibrated_sensor rows
