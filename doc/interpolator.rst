Interpolator
============

The interpolator places the slicers' sampling clock. rx_polyphase turns the
forwarded 1 GHz clock into I and Q, pi_input_buffer keeps them near
sinusoidal, and pi_core steers 16 equal unit currents between the I pair and
the Q pair, with two polarity bits for the quadrant. The 6-bit code maps to
the unit weights as ``pi_bits`` in ``benches/measure.py`` gives it, so the
phase rises by about 15.6 ps a code and wraps from code 63 to code 0 by one
more step. pi_output_buffer turns the mixed sine into the CMOS ``clk_pi``
through an AC coupling, and rx_clock_tree carries it to the four slicers and
the divider.

Testbench
---------

``benches/pi.py`` is the command bench ``pi``. Its deck is the lane's own
clock path from the pads: a 1 GHz bench clock through kit buffers into the
clock lane's tx_mux2 and tx_sst, pad_esd at both ends, channel_12mm, then
``rx_clock`` of ``top/rx.spice`` (rx_front_end, rx_polyphase,
pi_input_buffer, pi_core, pi_output_buffer, rx_clock_tree), the four slicers
with their trims on the slicer clocks, rx_clock_divider on the divider clock,
and the bias cell on every bias line. The code pins are register outputs, a
level through 2 kohm with an 80 ps edge.

After a warm-up at code 0, the bench changes the code while the clock runs,
100 ps after the previous code's last edge, holds each code for a number of
periods, and times the last ``ck_de`` rising edge of each code against the
bench clock. Code 0 is measured again after code 63 and must repeat within
2 ps. The figures are:

- ``monotonic``: 1 where every one of the 64 steps, 63 to 0 included, is
  positive.
- ``max_step_ps``: the largest of those steps.
- ``inl_deg``: the largest distance from a line of exactly one period per 64
  codes, its offset fitted by least squares, in degrees of the 1 GHz clock.
- ``model_error_deg``: the largest distance, with the mean offset removed,
  between this transient and the curve that the model is given
  (``Measure.pi_phase``, the small-signal phase of pi_core's output at
  1 GHz).
- ``pob_lead_deg`` and ``pob_corner_mhz``: pi_output_buffer's AC coupling by
  ``.ac``, loaded by rx_clock_tree and the slicers, as the phase lead at
  1 GHz and the frequency where the lead falls through 45 degrees (design
  review case L6).

Each code must be held several periods. A code step, and a quadrant change
most of all, rings for a few periods before the phase settles within 1 ps:
4 periods at tt and 5 to 6 at ss_hot (pi_core code-settling note). Codes
change at most once a word (8 ns) in operation, so this costs the link
nothing, but it sets the bench's length.

Results
-------

Every figure below is from the schematic, one run of ``make pi-sweep`` with
each code held 6 periods. CPU is each run's own print, with the machine
shared by other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Monotonic
     - Largest step (ps)
     - INL (deg)
     - Model's curve (deg)
     - Output buffer lead at 1 GHz (deg), corner (MHz)
     - CPU (min)
   * - tt
     - yes
     - 20.8
     - 4.6
     - 3.9
     - 16.2, 357
     - 49.5
   * - ss_hot
     - yes
     - 21.8
     - 6.6
     - 6.8
     - 11.8, 304
     - 39.0
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - 9.3, not printed
     - 43.8
   * - ff_cold
     - yes
     - 21.5
     - 6.0
     - 4.0
     - 21.1, 383
     - 56.6

At ss_cold the bench stopped on its own check: code 0, measured again after
code 63, came back 2.38 ps later than at the start, against the 2 ps allowed,
so the clock path was still drifting over the 400 ns of the sweep although
its edges had settled within 0.1 ps a period at the end of the 10 ns warm-up.
The bench prints no figure then. A longer warm-up was not run.

The rows hold with room wherever the bench gave figures: the largest step is
at most 21.8 ps against 30, and the INL at most 6.6 degrees against 20. The
model's curve lies within 3.9 to 4.0 degrees of the transistors at tt and
ff_cold but 6.8 degrees (18.9 ps) at ss_hot, the corner where the jitter
tolerance is closest to its row.

The third harmonic at pi_core's inputs is 6.8 to 8.1 % with the real clock
front end ahead of the polyphase filter, above the 5 % that pi_input_buffer
was sized for (Crossed corners page), yet the largest step and the INL stay
well inside 30 ps and 20 degrees. The transistors run late of the model's
curve in mid-quadrant and early at the quadrant ends. Part of this is
pi_output_buffer's delay, which changes with the core's amplitude (10.5 ps
over the codes at ff_cold) and which the small-signal curve does not carry.

pi_output_buffer's coupling leads by 9.3 to 21.1 degrees at 1 GHz, with its
corner at 304 to 383 MHz. The lead is a fixed shift at each corner, which the
timing loop tracks, so the coupling was left as it is.

Cost
----

The deck holds about 1,100 MOSFETs, 393 of them in pi_core, and simulates
about 6 ns a code. One sweep of the 64 codes costs 39 to 57 CPU minutes a
corner at a hold of 6 periods, and 20 to 35 at a hold of 4, measured with the
machine shared. CI's 200
CPU minutes cannot hold that beside the lane, so the bench runs as
``make pi-sweep`` (a hold of 6 periods by default, ``PI_HOLD=4`` for less),
and its three rows stay on the pending list.

Starting each quadrant's operating points from one found by gmin stepping cut
the model's own curve (``Measure.pi_phase``) from 94 to about 30 CPU seconds
at tt and moved no code by more than 0.007 ps. That alone moved the model's
jitter tolerance at ss_hot from 0.30 to 0.275 UIpp (Model page), so the curve
is still found by gmin stepping at every code.
