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
and the bias cell on every bias line. The data lane feeds the slicers' inputs
through its pads, channel and front end, and bench sources at the SST's two
levels through 50 ohm stand for its tx_sst, because it carries no signal
here. The code pins are register outputs, a level through 2 kohm with an
80 ps edge.

After a warm-up at code 63, the bench changes the code while the clock runs,
100 ps after pi_core's output crossing that made the previous code's edge,
holds each code for a number of periods (4 by default), and times the last
``ck_de`` rising edge of each code against the bench clock. Every code, code 0
at both ends included, is thus reached by one step from its neighbour. Code 0
is measured again after code 63 and must repeat within 2 ps. The figures are:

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
most of all, takes a few periods to settle, because a unit that switches on
draws its tail gates' charge from pi_core's bias line (pi_core code-settling
note). Codes change at most once a word (8 ns) in operation, so this costs the
link nothing, but it sets the bench's length.

Results
-------

Every figure below is from the schematic, one run of ``make pi-sweep`` with
each code held 4 periods after a 20 ns warm-up. CPU is each run's own print,
with the four corners running side by side.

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
     - 20.6
     - 4.7
     - 3.9
     - 16.2, 357
     - 31.0
   * - ss_hot
     - yes
     - 21.7
     - 6.6
     - 6.8
     - 11.8, 304
     - 24.7
   * - ss_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - 9.3, not printed
     - about 27
   * - ff_cold
     - yes
     - 22.3
     - 6.0
     - 4.0
     - 21.1, 383
     - 36.6

At ss_cold the bench stopped on its own check: code 0 after code 63 came back
2.08 ps later than code 0 after code 63 at the start, against the 2 ps
allowed. Both are reached by one step from code 63, so the difference is the
sweep's history, not the step. The edges had settled within 0.02 ps a period
at the end of the warm-up. An earlier run with each code held 6 periods after
a 10 ns warm-up, changed after the ``ck_de`` edge rather than after the core's
crossing, stopped at the same check at 2.38 ps. The bench prints no figure
then, and the check was left as it is.

The last edge of a hold still lies up to 2.1 ps (tt), 1.4 ps (ss_hot), 2.1 ps
(ss_cold) and 3.6 ps (ff_cold) from the edge before it. The earlier sweep
with each code held 6 periods gave 20.8, 21.8 and 21.5 ps and 4.6, 6.6 and
6.0 degrees at tt, ss_hot and ff_cold, so the shorter hold moves the figures
by under 1 ps and 0.2 degrees.

The rows hold with room wherever the bench gave figures: the largest step is
at most 22.3 ps against 30, and the INL at most 6.6 degrees against 20. The
model's curve lies within 3.9 to 4.0 degrees of the transistors at tt and
ff_cold but 6.8 degrees (18.9 ps) at ss_hot, the corner where the jitter
tolerance is closest to its row.

The third harmonic at pi_core's inputs is 6.5 to 8.1 % with the real clock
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

The deck holds about 1,050 MOSFETs, 393 of them in pi_core, and simulates
4 ns a code. One sweep of the 64 codes costs 25 to 37 CPU minutes a corner at
a hold of 4 periods. CI's 200 CPU minutes cannot hold that beside the lane,
so the bench runs as ``make pi-sweep`` (``PI_HOLD=6`` holds longer), and its
three rows stay on the pending list.

A pi_core whose bias reference carries 200 uA settles within a period, and the
sweep then costs 10 to 11 CPU minutes a corner held one period (pi_core
code-settling note). It is not in the cell, because it moved the model's
interpolator curve by 0.01 ps and the model's jitter tolerance at ss_hot from
0.30 to 0.28 UIpp, which has no margin to its row (model jitter-tolerance
note). For the same reason the model's own curve (``Measure.pi_phase``) is
still found by gmin stepping at every code, although starting each quadrant
from one operating point cut it from 94 to about 30 CPU seconds at tt.
