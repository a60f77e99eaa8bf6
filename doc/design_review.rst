Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked concrete cases through it. Each fault below was shown with a failing
case, and the plan was fixed without easing a requirement. The last column
names the test or run that covers the fault, or the bench that will once its
part is built. Runs named here were made on the schematic at tt unless a row
says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With six word clocks from decision to code, the loop crosses over
       near 3 MHz, so 0.3 UIpp at 2 MHz leaves a tracking error of 0.11 to
       0.14 UI. Counted at the slicers' real threshold of +/-17 mV, with the
       mid-quadrant step, duty error and skew, the margin at the slow corners
       is negative.
     - Serious
     - The loop, level adaptation and decoder run on rclk_125 ahead of the
       FIFO, with at most two word clocks from decision to code. The budget
       is counted at +/-17 mV.
     - Row ``jtol`` of the ``model`` bench at the slow corners (model), and
       the logic bench's ``decision_to_code_latency`` case, which measures
       0.81 word clocks.
   * - R2
     - Releasing the SST park while ``fwd_en`` is low steps the clock pair.
       The step passes the AC couplings as half an edge, the open gate adds a
       recovered-clock edge, and every word rotates by two bits while the
       self-synchronising checker hides it.
     - Serious
     - The word boundary is found at every wake from a two-word marker,
       searched within +/-4 bits, and a marker outside sets STATUS.slip. The
       gate opens only after the clock path has settled, and it is
       latch-based.
     - The marker is searched at all 16 offsets (S3, V5). Row
       ``wake_words`` (model, every corner) with a gained and a lost edge at
       each wake, and the logic bench's ``wake_boundary`` case, where a
       gained edge sets STATUS.slip. Row ``wake_clean`` (``wake`` bench on
       transistors at tt): no pulse under 400 ps from the gate opening
       through idle entry at codes 8, 24, 40 and 56 (Wake page).
   * - R3
     - At wake the front ends were biased while both lines sat parked at
       0 V, so the sense currents reversed, and the output common mode could
       not settle within 100 ns when park was released.
     - Serious
     - Both SST drivers leave park with ``bias_en`` at wake step 0.
     - Row ``bias_settle`` (``wake`` bench on transistors at tt, in CI):
       85.8 ns, the front ends' common mode within 77.8 ns (Wake page).
   * - R4
     - With a +60 mV offset the SAR ends at code 31 and fails its density
       check near word 84, long before the 4096-word time-out, with no
       defined outcome.
     - Serious
     - The failing slicer is retried until OFFSET_CAL times out. STATUS
       records the time-out, its phase and the slicer, and the sequencer
       stops in FAULT.
     - The logic bench's ``offset_beyond_range`` case, with twice the
       trim's reach on de and on eo: FAULT at the 4096-word time-out with the
       phase and the slicer in STATUS.
   * - R5
     - Drift of 0.2 UI per 100 us through a long idle leaves the held phase
       outside the eye, and at 0.5 UI the loop can lock one UI late.
     - Serious
     - idle_control wakes the link for a 64-word tracking burst after every
       32 us of idle.
     - The logic bench's ``long_idle_bursts`` case (100 us of idle under
       drift, three bursts, no slip), and the model's wakes after 40 us of
       idle with jitter and drift on (``wake_words``).
   * - R6
     - Hard-limited interpolator inputs give a 74 ps step and 20.9 degrees
       of INL, and slow limiter edges more.
     - Serious
     - pi_input_buffer is linear and band-limited, with the third harmonic
       at the pi_core inputs at most 5 %.
     - Run: ``benches/blocks/pi_input_buffer.sp`` gives 3.2 % at tt and
       3.1 % at ff_cold for a 200 mV input, 4.5 % at tt for 300 mV (see
       the note on the harmonic). With the real clock front end ahead of it
       the third harmonic is 6.5 to 8.1 % (Crossed corners page), yet the
       ``pi`` bench, 64 codes through the clock chain from the pads, meets
       the step and INL rows wherever it ran (Interpolator page). Open: the
       bench runs as ``make pi-sweep``, outside CI, for its cost.
   * - R7
     - At a 0.80 V slicer common mode the StrongARM keeps only 0.17 to
       0.20 V of overdrive at ss_cold, so a trim of +/-40 mV at tt spans
       about half that there, and a saturated level loses phase.
     - Serious
     - The slicer common mode is 0.85 to 0.95 V, the trim is sized at
       ss_cold, the threshold pair matches the main pair, and the level's
       reach exceeds the largest cursor by 25 %.
     - Row ``trim_span`` (``slicer`` bench, every corner): 72.1 mV at tt,
       68.0 mV at ss_cold. Run: the ``lane`` bench prints ``slicer_cm_v``,
       0.903 V at tt, 0.862 V at ss_hot, 0.884 V at ss_cold and 0.935 V at ff_cold. Row
       ``level_margin`` (model, every corner).
   * - R8
     - CI time was undercounted: block runs were repeated, faults rerun
       their rows at every corner, and a trim search with 64-decision votes
       costs minutes a seed.
     - Medium
     - A CPU table per bench, one decision per search step on transistors,
       and faults aimed at short benches.
     - CI's duration, recorded in each closing note.
   * - R9
     - A 2.6 mV trim LSB at the planned overdrive needs about 155 fF per
       integration node, more slicer power than was budgeted.
     - Medium
     - The LSB is two minimum MIMs in series, or the node is sized to it,
       and the slicer power is rebudgeted.
     - Rows ``energy`` and ``trim_span``. The trim uses about 80 fF nodes
       and a 4.8 mV step (see the slicer notes). Run: the ``lane`` bench
       prints the energy of each group, 0.82 pJ/b for the slicers, trims and
       level DAC at tt (Energy page).
   * - R10
     - The energy budget dropped the drivers' real DC current and the
       pre-driver load, about 35 mW in all.
     - Low for the binding row
     - The budget is 35.9 mW (18.0 pJ/b). The 12 pJ/b stretch needs a
       regulated SST rail and a leaner clock path.
     - Rows ``energy`` and ``energy_stretch``: 12.4 pJ/b at tt from the
       ``lane`` bench, with the split by block group on the Energy page.
   * - R11
     - Parking the data lane during offset calibration pulls the front
       end's input common mode to 0 V, so the trim is found at the wrong
       operating point.
     - Serious
     - Each SST line is two equal segments, and ``mid`` drives it to VDD/2
       at 50 ohm during OFFSET_CAL.
     - Run: ``benches/blocks/tx_sst.sp`` at tt holds both lines at 0.602 V
       open and 0.583 V loaded, at 51.3 ohm (see the note on ``mid``). The
       logic holds ``sst_mid`` through OFFSET_CAL, and the model calibrates
       against the line at mid. The ``trim`` bench searches the trims with
       the SST at mid and the real front end (Trim page), and every slicer
       waits at code 10000 while another is searched: 2.5 to 7.9 mV over
       the 16 samples at tt. Open: the bench runs outside CI for its cost.

Second review
-------------

These cases were found by reading the plan and the specification. Each is kept
with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - User words are not scrambled. With steady words (0x0000, 0xFFFF or
       0x5555) the Mueller-Muller terms sum to zero, so the loop is blind for
       as long as the bus is quiet while drift moves the phase by 0.2 UI in
       100 us.
     - Serious
     - tx_gearbox scrambles user words with a PRBS seeded at ALIGN and by
       the wake marker, and the receiver removes it after alignment.
     - The logic bench's ``constant_words`` case: 0x0000, 0xFFFF and 0x5555
       for 100 us each under drift, received error-free.
   * - S2
     - Idle entry lowers ``fwd_en`` with the last words still in the
       receiver, whose only clock is the forwarded one, so at least the last
       word is lost at every idle entry.
     - Serious
     - After the last word the forwarded clock keeps running with data at 0
       until that word has left the FIFO and the freeze is acknowledged, and
       only then ``fwd_en`` falls.
     - The logic bench's ``last_word_before_idle`` case.
   * - S3
     - Nothing aligns the restarted RX divider with the word boundary, so
       after wake the boundary can lie 8 to 10 bits off, outside the +/-4
       bit search.
     - Serious
     - The marker is searched at all 16 bit offsets, and the model derives
       the divider's phase from the pulses that pass the gate.
     - The logic bench's ``wake_boundary`` case and the model's
       ``wake_words``, whose divider phase follows the pulses that pass the
       gate.
   * - S4
     - ``rxck_en`` reaches the latch-based gate unsynchronised to clk_pi, so
       at a few interpolator codes the first pulse is a runt.
     - Serious
     - The rise of ``rxck_en`` passes two flops on the falling edge of the
       ungated clk_pi before the gate, cleared at once when it falls.
     - Held. The deck ``benches/gate.sp`` sweeps the enable across one
       clk_pi period with real slicer loads. Before the fix it found pulses
       of 48 ps at tt and 11 ps at ss_cold, after it none under 500 ps at the
       four corners. Row ``gate_runts`` (every corner), now one transient
       with 20 enable times and a bisection where the gate opens a period
       later. The ``wake`` bench runs the whole wake from step 13 at one
       enable time in CI, and ``make wake-sweep`` sweeps the enable across
       1 ns at each of its codes (Wake page).
   * - S5
     - A trim found at -40 C is wrong at 125 C, because the millivolts per
       code follow the slicer's overdrive, which grows as the threshold
       falls.
     - Serious
     - The front end's common-mode reference stacks a diode-connected NMOS
       on a divider, so its output common mode follows the NMOS threshold.
     - Held, with the resized front end (M5). ``make trim-s5`` trims the
       16 mismatch samples at one end of the temperature range and measures
       them at the other with the same codes (typical process, 1.2 V,
       schematic). Trimmed at -40 C, the worst residual at 125 C is
       11.30 mV; trimmed at 125 C, the worst at -40 C is 9.24 mV; no sample
       exceeds 12 mV either way. With the old front end 11 and 9 of 16
       exceeded it, up to 45.8 mV (Trim page).
   * - S6
     - The transmit side has no ready signal, so the user cannot tell which
       words are sent after ``idle_req`` falls.
     - Medium
     - A ``tx_ready`` output on clk_word is high exactly when ``tx_word`` is
       taken, and ``rx_valid`` stays low for markers and tracking words.
     - The logic bench's ``ready_and_valid_around_idle`` case.

Review of the first lane
------------------------

The first lane was read as netlists, benches and logs, and its cost was
profiled at tt. Runs named here are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane's codes came from bench searches that no chip can make: the
       eye centre of the noiseless waveform, the level from the mean of the
       ones, each trim bit from one noiseless decision.
     - Serious
     - The lane runs at the trims, interpolator code and level that the
       logic found on the model at the same corner. The searches left the
       bench.
     - Rows ``prbs7``, ``agree_height`` and ``agree_width`` of the ``lane``
       bench at every corner.
   * - L2
     - The front end's sinks left out the line's differential current, so a
       common-gate device starved in a long run and pulse responses did not
       superpose.
     - Serious for the model
     - Sinks of 22 units for the common-mode and the full differential
       current and the pair's own. The cross-coupled pair, which switched
       fully at full swing, is degenerated by 2 kohm and fed by its own
       PMOS sources.
     - Open. ``benches/blocks/rx_front_end_superpose.sp`` gives 6.9 to 9.2 %
       of the main cursor at every instant and 2.2 to 5.9 % at the cursor's
       phase, against 5 % (see the linearity note). The agreement rows hold
       the model to the lane.
   * - L3
     - The block decks loaded blocks with ideal capacitors and current
       sources.
     - Medium
     - Each block deck instantiates the real next cell and the bias cell.
     - The block decks in ``benches/blocks/`` load each block with its real
       next cells and the bias cell. Open where a deck says it keeps an
       estimate: the gate deck's 2 fF deserialiser clock inputs (the real
       cells cost 5.2 times as much), kit buffers for the deserialisers in
       the trim bench and the front-end deck, and pin estimates in the
       interpolator decks.
   * - L4
     - The slicer bench held the input common mode at 0.9 V from ideal
       sources and read the span from code 16.
     - Medium
     - The slicer is driven by the front end at each corner, thresholds at
       codes 0 and 31 against 0 V.
     - Row ``trim_span`` (``slicer`` bench, every corner). At tt codes 0
       and 31 sit at -84.2 and +68.4 mV, and the span is 52.6 mV at ss_cold,
       15 mV less than the ideal-source deck showed.
   * - L5
     - CI did not fit a 2-core machine: the lane bench cost about 92 CPU
       minutes a corner.
     - Serious
     - The lane takes its codes from the model, starts from an operating
       point, sheds the bench's own kit cells and saves only what it reads.
     - CI's CPU time, printed by ``.ci/run``, and each bench's CPU on the
       CPU page.
   * - L6
     - pi_output_buffer's AC coupling may put a phase lead of 20 to 35
       degrees at 1 GHz that moves with the corner.
     - Medium
     - An .ac run at each corner.
     - The ``pi`` bench's .ac gives a lead of 9.3 to 21.1 degrees at 1 GHz
       and a corner of 304 to 383 MHz (not printed at ss_cold). It is a fixed shift at each corner,
       which the loop tracks, so the coupling is unchanged (Interpolator
       page).
   * - L7
     - The eye width was the widest open run within +/-1 UI, not the
       opening at the best phase, and swapped inputs were caught only
       through the alignment lag.
     - Low
     - The width is measured outwards from the phase of best height.
     - The eye tests in ``tests/model/test_eye.cpp``, swapped inputs among
       them.
   * - L8
     - The transient settings leave the lane about 13 mV and 8 to 10 ps from
       a converged solution.
     - Low
     - Stated with the figures.
     - Pending: a record of one run of this lane at tighter settings.
   * - L9
     - The channel is quoted at its lossless 100 ohm, while its in-band
       impedance at 1 GHz is about 220 ohm.
     - Low
     - The datasheet states both.
     - The ``channel`` bench prints ``zdiff_ohm``: 219.5 ohm at 1 GHz and
       369.6 ohm at 100 MHz, Sdd11 -6.0 dB. The ladder without its
       resistance reads 99.4 ohm.
   * - L10
     - The eye dips 31 to 61 ps after its best instant on both parities.
     - Medium
     - The cause is the slicers' own kickback (see the note on the eye dip).
       The model's decisions use the kick-free waveform, and its eye adds
       the kick of each decision at that decision's own clock edge. The lane
       prints the eye at each slicer's own clock edge.
     - Rows ``agree_height`` and ``agree_width``, and the lane's
       ``eye_edge`` figures.

Review of the changes for the second review and the first lane
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``fwd_en`` fell before ``rxck_en``, so a clock stopped in its high
       phase could hold the last gate latch open.
     - Medium
     - Entry closes the gate while the forwarded clock runs, then parks the
       interpolator, then stops the clock.
     - The logic follows the order (Logic page, idle table), and the model's
       gate passes no pulse while idle (``test_link``). The ``wake`` bench
       closes the gate, parks the interpolator and stops the clock on
       transistors at one code in each quadrant with no runt (Wake page).
   * - V2
     - The wake bench as planned cost about 70 CPU minutes.
     - Serious for CI
     - One code per quadrant from step 13 in CI, the full sweep a make
       target.
     - Held. The ``wake`` bench runs in CI at one code in each quadrant,
       rows ``bias_settle`` and ``wake_clean``; on 6fb839c it took 11.5 CPU
       minutes alone on the machine, each code deck 2.7 to 3.0 (CPU page).
       ``make wake-sweep`` holds the sweep of the enable time.
   * - V3
     - The loop was frozen through idle while the 2 MHz jitter was not, and
       the lane carried only zeros before the marker.
     - Serious
     - The loop resumes as soon as ``rclk_125`` runs, and 12 words of
       scrambled zeros precede the marker.
     - Row ``wake_words`` (model), with jitter and drift on and the wake
       instant at 8 points of the 2 MHz period.
   * - V4
     - Block runs and faults were undercounted, about 215 CPU minutes
       against 180.
     - Serious for CI
     - The budget is rebuilt bench by bench to 200 CPU minutes.
     - CI's printed CPU time and the CPU page.
   * - V5
     - The restarted divider sits 8 or 10 bits from the held boundary on an
       ordinary wake, so a 4-bit window flagged every wake.
     - Medium
     - STATUS records the boundary found, the restart shift is learned at
       the first wake after ALIGN, and STATUS.slip is set on a departure
       from it.
     - The logic bench's ``wake_boundary`` case.

Review of the logic, the model and the block benches
----------------------------------------------------

The landed logic, model, block benches and cells were read as netlists, RTL,
decks and logs, a clean clone's CI was run, and these cases were worked on the
model at tt and on small block decks. Rows M5 to M9 belong to the front end's
offset and to the benches outside CI, and are still open (pending list).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The Mueller-Muller loop locks off the eye centre, 65, 110 and 85 ps
       late at tt, ss_hot and ss_cold and 67.5 ps early at ff_cold, so the
       jitter tolerance at ss_hot sat exactly on its row. A detector bias that
       reaches the centre at tt puts the loop on the flat of its
       characteristic, where it slips.
     - Serious
     - The loop keeps its own zero. CENTRE sets each data slicer's clock
       offset, a trimmed delay in rx_clock_tree, to the eye centre by a scan
       with the loop held at its mean.
     - Row ``centre_distance`` of the ``model`` bench at every corner, row
       ``jtol`` at the slow corners, and the logic bench's
       ``centre_late_and_early`` case.
   * - M2
     - ACQUIRE took a window as locked only if the code spanned at most 12
       codes, so 3 of 6 seeds stopped in FAULT at 0.36 UIpp with an open eye.
     - Serious
     - The lock rule judges the code's net travel over the window.
     - The logic bench's ``bring_up_under_jitter`` case (six seeds at
       0.36 UIpp) and row ``bringup_jitter`` of the ``model`` bench at the slow
       corners.
   * - M3
     - The jitter tolerance was bisected over a pass or fail that is not
       monotonic in amplitude, with one seed and a new bring-up at each
       amplitude.
     - Serious for the sign-off
     - The amplitude is stepped on the locked link over a 0.01 UIpp grid at 4
       seeds and 4 phases, and the figure stops at the first failure. The
       bring-up tolerance is its own figure.
     - Row ``jtol`` (Model page, method), and the margin tests
       ``grid_ignores_passes_above_a_failure`` and
       ``grid_stops_at_the_lowest_first_failure_in_both_orders``.
   * - M4
     - The trim search truncates, so 62 of 64 residuals on transistors were
       negative, mean -3.4 mV.
     - Medium
     - A rounding step votes at the upper neighbour and keeps it when the two
       votes hold more than 64 ones. For expected counts this keeps the
       nearer threshold; the logic's votes move the code only where the
       threshold one code up lies within about two noise sigma of zero (Trim
       page).
     - The logic bench's ``rounding_step`` case, and the trim bench's
       residuals over its 16 samples in CI (row ``offset_residual``, Trim
       page).
   * - M5
     - The front end's output offset is 24.3 mV sigma at 27 C and drifts
       with temperature, so trims found at -40 C leave up to 40.8 mV at
       125 C.
     - Serious
     - Larger level-shift sinks and loads, or an offset trim of the front
       end's own.
     - Held. The level-shift sinks (72/4 um) and loads (36/0.26 um) are
       larger, and the shift sits on its own resistor behind the load's gate
       resistor (rx_front_end offset note). Rows ``fe_offset`` and
       ``fe_offset_drift`` of the ``frontend`` bench, 40 mismatch samples
       at tt: 4.55 mV and 2.38 mV sigma on the schematic, against 8 and
       3 mV.
   * - M6
     - The trim's reach at ss_cold is near two sigma of the offset before
       trim, so about one lane in twenty ends calibration in FAULT.
     - Serious
     - M5's fix, with the reach measured in the lane's own conditions.
     - Held. ``make trim-ss-cold`` runs the trim bench's 16 samples at
       ss_cold with the resized front end: every search ended in range, the
       offsets before trim reach 24.0 mV (10.6 mV sigma over the 64 slicers)
       and the residuals 3.1 mV. The slicer bench gives the reach there,
       -78.0 to -84.8 mV at code 0 and +85.4 mV at code 31, about seven
       sigma (Trim page).
   * - M7
     - Front-end sinks leave saturation at ss_hot.
     - Serious
     - The common-gate sources raised or the sinks sized for their corner.
     - Held. The common-gate sources sit at 0.3 V and every sink and source
       runs at a lower current density. Row ``fe_headroom`` of the
       ``frontend`` bench at every corner: at least 59.3 mV (ss_hot,
       XMprep) on the schematic, against 50 mV.
   * - M8
     - The pi bench's code 0 returns 2 to 7 ps off after a sweep at the slow
       corners, because its warm-up does not settle the clock path's
       couplings.
     - Medium
     - A warm-up that settles the couplings.
     - Not yet closed (pending list, ``review_m8``).
   * - M9
     - The interpolator and offset rows are met only by benches outside CI,
       and the trim fault is not caught in CI.
     - Serious for the sign-off
     - Benches within the CPU budget, and a measured bound printed where a
       ramp ends unflipped.
     - Partly closed. The trim bench runs in CI over its 16 samples, and
       the trim fault is caught by the slicer bench's row ``trim_mid_step``
       at tt (Trim page). The interpolator rows are still met only outside
       CI (pending list, ``review_m9``).
   * - M10
     - The proportional path moved the code a whole step nearly every word,
       16 to 20 ps rms of wander with no jitter.
     - Medium
     - The proportional path is scaled in 64ths of a code, 0.75 of a step for
       a saturated word at the default gain.
     - The model's ``track`` figures on the Model page.

Review of the changes for the logic, model and block benches
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CENTRE by detector bias cannot reach one code of the centre without
       putting the loop on the flat of its detector.
     - Serious
     - The loop keeps its own zero, and the data slicers' clocks get a
       trimmed delay set by CENTRE. A second interpolator and a peaking trim
       were weighed on the model first.
     - Row ``centre_distance`` at every corner, and the mechanisms' table on
       the Model page.
   * - W2
     - Averaging the edges in interpolator codes, which are not uniform in
       time, puts the centre up to 17 ps off at a quadrant boundary.
     - Serious
     - The scan steps the data slicers' own delay, whose measured steps are
       equal within the figures on the Blocks page, and takes the mean of its
       edge codes. No interpolator code is averaged.
     - Row ``centre_distance`` at every corner, and the logic bench's
       ``centre_late_and_early`` case, whose fourth run moves every clock
       edge so that the loop locks on code 16, the first of a quadrant.
   * - W3
     - The held centre goes stale with temperature, because the lock and the
       eye centre drift apart between ss_cold and ss_hot.
     - Serious
     - The margin table carries it, and a model case trains at ss_cold and
       runs at ss_hot.
     - The ``carry`` case on the Model page (a case, not a gate).
   * - W4
     - The trim's step follows the slicer's overdrive, so a 30 mV offset
       trimmed cold leaves about 16 mV hot.
     - Serious
     - The slicers' common mode held on the NMOS threshold, and the offset
       that the trim must cancel made small.
     - Held. The front end's offset is 4.55 mV sigma (M5), so the codes lie
       within 12 to 19 at tt, and its common-mode reference falls about
       0.2 mV/K, which cuts the slicers' overdrive swing (common mode less
       the NMOS threshold) from -40 to 125 C from 52.5 to 32.8 mV
       (``frontend`` bench at tt). ``make trim-s5`` leaves at most 11.30 mV
       one way and 9.24 mV the other (S5).
   * - W5
     - The lane's CPU line had no headroom for the spread between runs.
     - Serious for CI
     - The lane line is 16 CPU minutes a corner with the savings named.
     - Held. In a clean-clone run of ``.ci/run`` on 6fb839c with nothing
       else on the machine, the lane decks took 12.6, 9.9, 11.9 and 14.9 CPU
       minutes at tt, ss_hot, ss_cold and ff_cold, and the whole of CI 111.1;
       two more clean-clone runs of the same benches took 88.9 and 93.2
       (CPU page).
