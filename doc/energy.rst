Energy
======

The lane bench measures the average supply current of each block group over
the compared bits, from 12 ns to the end of the run, and divides the power by
2 Gb/s. The figures below were printed by the ``lane`` bench in
``signoff run signoff/lane.toml`` at tt and ss_cold, on the schematic, in
``.ci/run`` on a clean clone of 50f99e5. The
bench's own sources (the 50 uA reference and the sources that stand in for
the logic) are not counted.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - tt (pJ/b)
     - ss_cold (pJ/b)
     - Plan at tt (pJ/b)
   * - clk
     - tx_clock_input, tx_clock_divider
     - 0.229
     - 0.191
     - 1.00
   * - ser
     - 2 x tx_serialiser, 2 x tx_mux2
     - 0.192
     - 0.167
     - 0.80
   * - sst
     - 2 x tx_sst, legs and pre-drivers
     - 6.467
     - 5.376
     - 9.00
   * - fe
     - 2 x rx_front_end
     - 2.141
     - 1.755
     - 2.50
   * - pp
     - rx_polyphase, pi_input_buffer
     - 0.985
     - 0.824
     - 2.25 (with pi)
   * - pi
     - pi_core, pi_output_buffer
     - 0.673
     - 0.524
     -
   * - tree
     - rx_clock_tree
     - 1.410
     - 1.283
     - 0.50
   * - sl
     - 4 x slicer, 4 x slicer_trim, level_dac
     - 0.804
     - 0.734
     - 1.25
   * - des
     - 4 x rx_deserialiser, rx_clock_divider
     - 0.237
     - 0.223
     - 0.65 (with bias)
   * - bias
     - bias
     - 0.239
     - 0.214
     -
   * - Total
     -
     - 13.377
     - 11.292
     - 17.95

The drivers take about half of the energy, 12.9 mW for both at tt against
the 18 mW that the plan gave their legs and pre-drivers. Their DC current runs
through the 50 ohm legs, the channel, the 110 ohm termination and the sense
resistors, and the clock lane switches every cycle. The front ends rose from
1.59 to 2.14 pJ/b when their sinks were sized for the full line current and
the cross-coupled pair got its own tail and feed (see the front end's
linearity note). The clock tree rose from 0.41 to 1.41 pJ/b at tt with the
data slicers' offset lines: four lines of 37 stages each switch every cycle
(Blocks page). The total at tt is below the 22 pJ/b row and 1.38 pJ/b above
the 12 pJ/b stretch row.
