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
     - Pending: the ``jtol`` row of the ``model`` bench, and a logic bench
       case that measures the latency in word clocks.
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
     - Pending: the ``wake_clean`` row of the ``wake`` bench, ``wake_words``
       in the model, and a logic bench case with a slip beyond the window.
   * - R3
     - At wake the front ends were biased while both lines sat parked at
       0 V, so the sense currents reversed, and the output common mode could
       not settle within 100 ns when park was released.
     - Serious
     - Both SST drivers leave park with ``bias_en`` at wake step 0.
     - Pending: the ``bias_settle`` row of the ``wake`` bench.
   * - R4
     - With a +60 mV offset the SAR ends at code 31 and fails its density
       check near word 84, long before the 4096-word time-out, with no
       defined outcome.
     - Serious
     - The failing slicer is retried until OFFSET_CAL times out. STATUS
       records the time-out, its phase and the slicer, and the sequencer
       stops in FAULT.
     - Pending: the logic bench's out-of-range case.
   * - R5
     - Drift of 0.2 UI per 100 us through a long idle leaves the held phase
       outside the eye, and at 0.5 UI the loop can lock one UI late.
     - Serious
     - idle_control wakes the link for a 64-word tracking burst after every
       32 us of idle.
     - Pending: a model wake case after 100 us of idle and a logic bench
       case of a long idle.
   * - R6
     - Hard-limited interpolator inputs give a 74 ps step and 20.9 degrees
       of INL, and slow limiter edges more.
     - Serious
     - pi_input_buffer is linear and band-limited, with the third harmonic
       at the pi_core inputs at most 5 %.
     - Run: ``benches/blocks/pi_input_buffer.sp`` gives 3.2 % at tt and
       3.1 % at ff_cold for a 200 mV input, 4.5 % at tt for 300 mV (see
       the note on the harmonic). Pending: the ``pi`` rows at every corner.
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
       0.908 V at tt, 0.870 V at ss_hot, 0.892 V at ss_cold and 0.939 V at ff_cold. Pending:
       ``level_margin`` in the model.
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
       prints the energy of each group, 0.80 pJ/b for the slicers, trims and
       level DAC at tt (Energy page).
   * - R10
     - The energy budget dropped the drivers' real DC current and the
       pre-driver load, about 35 mW in all.
     - Low for the binding row
     - The budget is 35.9 mW (18.0 pJ/b). The 12 pJ/b stretch needs a
       regulated SST rail and a leaner clock path.
     - Rows ``energy`` and ``energy_stretch``: 11.8 pJ/b at tt from the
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
       lane bench's trim search holds ``mid``. Pending: ``offset_residual``.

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
     - Pending: a logic bench case with constant words under drift.
   * - S2
     - Idle entry lowers ``fwd_en`` with the last words still in the
       receiver, whose only clock is the forwarded one, so at least the last
       word is lost at every idle entry.
     - Serious
     - After the last word the forwarded clock keeps running with data at 0
       until that word has left the FIFO and the freeze is acknowledged, and
       only then ``fwd_en`` falls.
     - Pending: a logic bench case that checks the last word before idle.
   * - S3
     - Nothing aligns the restarted RX divider with the word boundary, so
       after wake the boundary can lie 8 to 10 bits off, outside the +/-4
       bit search.
     - Serious
     - The marker is searched at all 16 bit offsets, and the model derives
       the divider's phase from the pulses that pass the gate.
     - Pending: the model's ``wake_words`` and a logic bench case.
   * - S4
     - ``rxck_en`` reaches the latch-based gate unsynchronised to clk_pi, so
       at a few interpolator codes the first pulse is a runt.
     - Serious
     - The rise of ``rxck_en`` passes two flops on the falling edge of the
       ungated clk_pi before the gate, cleared at once when it falls.
     - Held. The deck ``benches/gate.sp`` sweeps the enable across one
       clk_pi period with real slicer loads. Before the fix it found pulses
       of 48 ps at tt and 11 ps at ss_cold, after it none under 500 ps at the
       four corners. Row ``gate_runts`` (every corner). Pending: the same
       sweep on the ``wake`` bench.
   * - S5
     - A trim found at -40 C is wrong at 125 C, because the millivolts per
       code follow the slicer's overdrive, which grows as the threshold
       falls.
     - Serious
     - The front end's common-mode reference stacks a diode-connected NMOS
       on a divider, so its output common mode follows the NMOS threshold.
     - Open. The ``slicer`` bench gives a trim span of 68.0 mV at ss_cold and
       76.9 mV at ss_hot, so the millivolts per code grow by 13 %, and a
       30 mV correction found cold would leave about 4 mV hot, against the
       14 mV of the case. Pending: a mismatch case trimmed at -40 C and
       measured at 125 C with the same codes, on the ``trim`` bench.
   * - S6
     - The transmit side has no ready signal, so the user cannot tell which
       words are sent after ``idle_req`` falls.
     - Medium
     - A ``tx_ready`` output on clk_word is high exactly when ``tx_word`` is
       taken, and ``rx_valid`` stays low for markers and tracking words.
     - Pending: a logic bench case.
