Crossed corners
===============

The four corners of the specification pair slow devices with wcs passives and
fast devices with bcs passives. The specification's ranges also allow the
crossings below, where a block can lose headroom or range that the locked
corners do not show. Each block's own deck in ``benches/blocks/`` was run once
at each crossing, outside CI, on the schematic. ``make crossed-config`` writes
``build/crossed.toml`` with every cell, every block deck and these corners,
and ``make crossed`` runs the decks (``DECKS=`` and ``CORNERS=`` narrow it).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - Supply
     - Passives
   * - ss_cold (the locked corner, run here with the block decks)
     - ss
     - -40 C
     - 1.14 V
     - wcs
   * - ff_hot_low
     - ff
     - 125 C
     - 1.14 V
     - bcs
   * - ss_bcs
     - ss
     - -40 C
     - 1.14 V
     - bcs
   * - ff_wcs
     - ff
     - -40 C
     - 1.26 V
     - wcs

Each deck loads its block with the real next cells and the bias cell (design
review case L3). Where a deck still uses an estimate for a load, the deck says
so beside it.

No block stopped working at any crossing. Every figure below is judged
against the block's own target from the Blocks page or from its cell's size
comments. A miss is listed with its cause, and no cell was changed for it.

Transmit side
-------------

.. list-table::
   :header-rows: 1

   * - Deck, figure (target)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - tx_clock_input, ck1g duty (50 +/- 2 %)
     - 50.31
     - 50.15
     - 50.30
     - 50.21
   * - tx_clock_input, ck1g rise and fall (40 ps)
     - 40.0, 38.9
     - 32.6, 32.1
     - 38.6, 37.5
     - 25.2, 24.1
   * - tx_clock_divider, ck500, ck250, ck125 duty (50 +/- 2 %)
     - 50.4, 50.2, 50.1
     - 50.0, 50.0, 50.0
     - 50.4, 50.2, 50.1
     - 50.1, 50.1, 50.0
   * - tx_serialiser, errors in 36 bits (0)
     - 0
     - 0
     - 0
     - 0
   * - tx_mux2, errors in 56 bits (0)
     - 0
     - 0
     - 0
     - 0
   * - tx_sst, resistance up and down (42 to 58 ohm)
     - 54.7, 54.1
     - 45.5, 48.8
     - 47.2, 46.7
     - 50.9, 52.1
   * - tx_sst, resistance with ``mid`` (42 to 58 ohm)
     - 56.8
     - 48.8
     - 50.3
     - 52.2
   * - pad_esd, capacitance at mid (fF)
     - 215.9
     - 190.5
     - 185.7
     - 215.2
   * - bias, outputs (50 uA +/- 3 %)
     - **46.8 to 47.1**
     - 50.6 to 50.9
     - **46.8 to 47.1**
     - **52.1 to 52.3**
   * - bias, settling after ``bias_en`` (100 ns)
     - 21
     - 24
     - 21
     - 19
   * - level_dac, zero (under 0.3 mV), monotonic
     - 0.27, yes
     - 0.10, yes
     - 0.22, yes
     - 0.14, yes
   * - level_dac, range (425 mV, sized at ff_cold)
     - 458
     - 433
     - **378**
     - 534

The transmit-side decks also ran at the four locked corners. There, two
figures miss: tx_sst's resistance with ``mid`` held is 60.5 ohm at ss_hot,
and tx_clock_input's edges are 46.6 and 44.2 ps at ss_hot. The bias outputs
read 47.8 to 48.1 uA at ss_hot and 52.1 to 52.3 uA at ff_cold. tx_clock_input
draws 244 uA at tt, 209 uA at ss_cold and 204 uA at ss_bcs in its deck.

Receive side
------------

.. list-table::
   :header-rows: 1

   * - Deck, figure (target)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - rx_front_end_ac, output common mode (0.85 to 0.95 V)
     - 0.883
     - **0.845**
     - 0.887
     - 0.928
   * - rx_front_end_superpose, at every instant (5 % of the cursor)
     - **9.2**
     - **9.3**
     - **12.4**
     - **5.7**
   * - rx_front_end_superpose, at the cursor phase (5 %)
     - 3.1
     - **5.07**
     - 3.8
     - 3.8
   * - rx_front_end, PRBS7 eye over 127 bits (mV, UI)
     - 324, 0.95
     - 284, 0.95
     - 367, 0.95
     - 305, 0.96
   * - rx_polyphase, I/Q amplitude ratio (within 5 %)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - rx_polyphase, settling from the clock's start (50 ns)
     - 19
     - 14
     - 14
     - 19
   * - pi_input_buffer, third harmonic at pi_core, I and Q (5 %)
     - **7.6, 6.5**
     - **7.5, 7.2**
     - **7.7, 7.1**
     - **8.1, 6.8**
   * - pi_input_buffer, amplitude into pi_core (about 250 mV)
     - 219
     - **138**
     - 228
     - 290
   * - pi_core, monotonic, largest step (30 ps), INL (20 deg)
     - yes, 24.7, **21.0**
     - yes, 20.5, 11.5
     - yes, 27.3, **25.3**
     - yes, 21.5, 9.9
   * - pi_output_buffer, duty (50 +/- 2 %)
     - 50.4
     - 50.1
     - 50.5
     - 50.0
   * - pi_output_buffer, delay spread over input amplitude (13 ps)
     - **36.5**
     - 8.7
     - **42.9**
     - 8.4
   * - rx_clock_tree, output skew (5 ps)
     - 3.65
     - 2.24
     - 1.79
     - 0.91
   * - rx_clock_tree, runt pulses as ``rxck_en`` moves over the clock (0)
     - 0
     - 0
     - 0
     - 0
   * - rx_clock_tree, delay and rising edge into the slicers (ps)
     - 229, 48
     - 163, 41
     - 227, 48
     - 134, 27
   * - slicer, clock-to-q at 0.85 and 0.95 V common mode (ps)
     - 417, 429
     - 179, 175
     - 406, 421
     - 172, 162
   * - rx_deserialiser, words in order (8 of 8), smallest setup (ps)
     - 8, 215
     - 8, 307
     - 8, 215
     - 8, 346
   * - rx_clock_divider, periods of rclk_500, rclk_250, rclk_125 (2, 4, 8 ns)
     - 2, 4, 8
     - 2, 4, 8
     - 2, 4, 8
     - 2, 4, 8
   * - slicer_trim, thresholds at codes 0 and 31 (beyond +/-40 mV)
     - -67, 74
     - -74, 80
     - -62, 69
     - -72, 81

At tt the receive-side decks give: third harmonic at pi_core 7.7 and 6.9 %
(a miss), pi_core's largest step 21.0 ps and INL 10.4 degrees, the slicer's
clock-to-q 231 ps, rx_clock_tree's skew 1.22 ps with a delay of 173 ps and
38 ps edges, and the deserialiser and divider without an error.

pi_core's deck holds each code 2 ns, so the code-step settling (pi_core
code-settling note) enters its figures. Its INL is taken from a line through
code 0, and code 0 measured again at the end of the sweep came back 7.6
degrees (ss_cold) and 8.1 degrees (ss_bcs) later than at its start. With the
line's offset fitted, the INL is 13.2 and 16.2 degrees there. The ``pi``
bench, which holds each code 4 periods, is the measure of the rows.

rx_clock_tree's ``gated_max_v`` reads 1.20 V at ss_cold and ss_bcs against
under 0.12 mV at the other corners. At ss_cold ``ck_do`` passes one more whole
pulse (10.965 to 11.478 ns) after ``rxck_en`` falls at 10.054 ns, because the
slower inverter and gate latch still see the enable at the clock's next
falling edge, and the deck reads the gated level from 11 ns. No output passed
a pulse under 497 ps at any corner.

The clock tree's offset lines at the crossings
---------------------------------------------

The table above is of the clock tree before its data offset lines. With the
two 7-bit lines and their matched fixed lines (Blocks page), its deck ran
again once at each crossing (schematic):

.. list-table:: rx_clock_tree with its offset lines at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - data offset at codes 0 and 127 (ps)
     - -926.8, +911.5
     - -452.0, +439.7
     - -760.2, +749.0
     - -437.8, +427.9
   * - steps against their mean
     - 0.75 to 1.12
     - 0.67 to **1.71**
     - 0.74 to 1.10
     - 0.67 to 1.36
   * - superposed curve less the runs at codes 127 and 85 (ps)
     - 1.56
     - **-2.19**
     - 0.79
     - -1.96
   * - ck_ee delay from clk_pi (ns)
     - 2.82
     - 1.71
     - 2.65
     - 1.43
   * - first pulse after the gate opens (ps), runt pulses
     - 497, 0
     - 497, 0
     - 503, 0
     - 501, 0

The offset is monotonic at every crossing. At ff_hot_low one step is 1.71
times the mean (12.0 ps against 7.0), and the superposed curve lies 2.19 ps
from the run at one of its check codes, over the 2 ps that the measurements
hold the model's curve to; no measurement runs at a crossing, so neither is
judged by a row.

The deserialiser's deck, with its hand-over on the error clock (the even data
deserialiser with ``late`` high, the odd one with ``late`` low, both offsets
at code 64), also ran again once at each crossing (schematic):

.. list-table:: rx_deserialiser with its hand-over at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - words in order (of 8), ``data_slot_shift``
     - 8, 0
     - 8, 0
     - 8, 0
     - 8, 0
   * - smallest internal setup, hold (ps)
     - 205, 474
     - 299, 526
     - **180**, 487
     - 347, 479
   * - slicer setup, hold (ps)
     - 709, 256
     - 853, 142
     - 562, 278
     - 859, 130

Every word was in order at every crossing. The smallest internal setup, the
half-cycle copy from ``r`` to ``rl``, is 180 ps at ss_bcs, under the 200 ps
asked of an internal transfer, as at ss_hot and ss_cold (193 and 195 ps,
deserialiser offset hand-over note).

The resized front end at the crossings
--------------------------------------

The front end was resized for its offset and headroom (rx_front_end offset
note), and its decks ran again at the crossings on the new cell (schematic):
the ``frontend`` bench's nominal run, which reads the operating point, and
``rx_front_end_superpose``. ``rx_front_end_ac`` was not run again.

.. list-table:: Resized rx_front_end at the crossings
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - smallest sink headroom (mV, at least 50 at the locked corners)
     - 84.4
     - 112.8
     - 176.5
   * - output common mode (V)
     - **0.847**
     - 0.876
     - 0.925
   * - superposition at every instant, at the cursor phase (%)
     - 8.1, 5.8
     - **15.9**, **12.8**
     - 4.8, 3.3
   * - main cursor, eye estimate (mV)
     - 390, 331
     - 418, 321
     - 346, 307

Listed misses
-------------

- **bias.** The outputs are 6 % low at ss_cold and ss_bcs and 5 % high at
  ff_cold and ff_wcs, against the 3 % of the cell's comment. The enable
  switch drops 137 mV at ss_cold where about 10 mV was assumed, so the mirror
  device works at another drain voltage than the reference diode. A wider
  switch and longer or wider mirrors were tried and none reached 3 %
  (bias note). Holding the mirror's drain needs a cascode.
- **level_dac range at ss_bcs**, 378 mV against the 425 mV sized at ff_cold,
  because bcs rppd is low and the bias runs 6 % low. Whether it still exceeds
  the largest cursor by 25 % there was not run, since no model runs at a
  crossing.
- **rx_front_end output common mode at ff_hot_low**, 0.845 V against
  0.85 V (0.847 V with the resized front end). The reference follows the NMOS threshold (review case S5) and the
  supply, and both are lowest there. The eye at that crossing is still 284 mV
  and 0.95 UI.
- **Superposition**, the review's case L2, misses at every crossing as at
  the locked corners, except at ff_wcs with the resized front end, and
  reaches 15.9 % at ss_bcs with it.
- **pi_input_buffer's third harmonic**, 6.5 to 8.1 % at every corner run,
  against 5 %. The real clock front end delivers about 17 % third harmonic
  and the polyphase filter passes it. The interpolator's step and INL still
  hold wherever they were run.
- **pi_core's INL in its own deck at ss_cold and ss_bcs**, 21.0 and 25.3
  degrees from a line through code 0, against 20. The deck holds each code
  2 ns and drifts 7.6 and 8.1 degrees over its sweep, and with the line's
  offset fitted the INL is 13.2 and 16.2 degrees. The ``pi`` bench did not
  give figures at ss_cold (Interpolator page) and was not run at ss_bcs.
- **pi_input_buffer's amplitude at ff_hot_low**, 138 mV against about
  250 mV, because the clock front end and the buffer both lose gain at 125 C
  and 1.14 V.
- **pi_output_buffer's delay spread** over its input amplitude, 36.5 ps at
  ss_cold and 42.9 ps at ss_bcs against the 13 ps of its comment. It moves
  the phase curve with the core's amplitude.
- **tx_sst with mid held at ss_hot** (60.5 ohm) and **tx_clock_input's edges
  at ss_hot** (46.6 ps), both at a locked corner.

Not run
-------

Every block deck ran at every crossing. The clock tree's and the
deserialiser's ran again in their present form; the other decks that hold the
clock tree as a load (pi_output_buffer, rx_clock_divider, rx_front_end_ac)
ran with the tree before its offset lines and were not run again.
channel_12mm ran at ss_cold and ff_wcs only and gave the same figures there, because it
holds no kit device. rx_clock_tree's first run reached the 30-minute limit of
a deck with the machine shared; run again, it took 3.7 to 4.0 CPU minutes a
corner.
