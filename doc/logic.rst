Logic
=====

The logic is not built yet. This page holds the rules that it must keep, so
that each can be tested as its module is written. Until then the lane bench
finds the interpolator code, the trims and the level by its own short
transistor search.

The logic is synthesisable SystemVerilog with one top, ``lastrack_logic``.
Everything in the port's domain runs on ``clk_word`` (125 MHz). The timing
loop, level adaptation and interpolator decoder run on the recovered
``rclk_125`` ahead of the FIFO.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Module
     - Rule
     - Case that must test it
   * - timing_loop
     - At most two word clocks from a word's last decision to its code
       change, at most one code step per word.
     - Latency measured in word clocks (R1).
   * - timing_loop
     - The detector is e(k)d(k-1) - e(k-1)d(k), with e(k) valid only where
       d(k) is 1. Swapped signs must lose lock.
     - Planted sign swap.
   * - tx_gearbox, rx_gearbox
     - User words are scrambled with a PRBS seeded at ALIGN and by the wake
       marker, and descrambled after alignment, so that steady words still
       give the detector transitions.
     - Constant 0x0000, 0xFFFF and 0x5555 words under drift (S1).
   * - idle_control
     - After the last word before idle the forwarded clock keeps running
       with data at 0 until that word has left the FIFO and the freeze is
       acknowledged. Only then ``fwd_en`` falls.
     - The last word before idle is received (S2).
   * - idle_control
     - A 64-word tracking burst after every 32 us of idle.
     - A long idle under drift (R5).
   * - rx_gearbox
     - The wake marker is searched at all 16 bit offsets. A marker outside
       the window of +/-4 bits around the held boundary sets STATUS.slip.
     - A slip beyond the window (R2, S3).
   * - offset_calibration
     - A slicer whose trim ends at 0 or 31 and still fails is retried, so
       an offset beyond the range ends in the OFFSET_CAL time-out, with
       STATUS naming the phase and the slicer, and the sequencer in FAULT.
     - An offset beyond the trim range (R4).
   * - offset_calibration
     - The data lane holds ``mid`` during OFFSET_CAL.
     - Calibration against a driven line (R11).
   * - register_block, tx_gearbox
     - ``tx_ready`` on clk_word is high exactly when ``tx_word`` is taken,
       and ``rx_valid`` is low for markers and tracking-burst words.
     - Words sent straight after ``idle_req`` falls (S6).
