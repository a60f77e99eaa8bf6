Wake bench
==========

The wake bench follows the idle and wake sequence of ``idle_control`` on
transistors at tt. It gives the figures of two rows of the specification:
``settle_ns`` for ``bias_settle`` (front-end and interpolator bias settled
within 2 % of its final value after ``bias_en`` rises, at most 100 ns) and
``runt_pulses`` for ``wake_clean`` (no gated ``clk_pi`` pulse under 400 ps
after the gate opens, over one code in each quadrant). Every figure on this
page is from the schematic. The bench runs in CI; the figures of the first
two sections are from ``make wake`` on 6fb839c, with the resized front end and
the clock tree's offset lines, alone on the machine.

Bias settling
-------------

The bench runs ``Measure.bias_settle`` from ``benches/measure.py``, the same
run that gives the model its ``bias_settle_ns``. At wake step 0, ``bias_en``
rises and both SST drivers leave park at their steady levels (data at zero,
the clock lane at its clock-low level), so the front ends settle at their
running common mode. The run holds the bias cell, both front ends on the
channel and pads, the polyphase filter, the interpolator cells and the parked
output buffer. Each watched node is settled once it stays within 2 % of its
operating point with bias on, and ``settle_ns`` is the latest of them. The
bench prints each node's time as it goes.

.. list-table:: Bias settling at tt, from ``bias_en`` rising
   :header-rows: 1

   * - Node
     - Settled (ns)
     - Before the front end's resize (ns)
   * - data front end output common mode
     - 77.8
     - 32.6
   * - clock front end output common mode
     - 77.8
     - 32.6
   * - ``ib_pp``
     - 17.3
     - 16.6
   * - ``ib_pib``
     - 16.3
     - 16.6
   * - ``ib_pi``
     - 20.3
     - 20.6
   * - ``ib_pob``
     - 17.3
     - 17.6
   * - pi_input_buffer tail gate
     - 85.8
     - 87.5
   * - pi_core output common mode
     - 68.3
     - 18.6

``settle_ns`` is 85.79 ns at tt, so the row is met with 14 ns to spare. The
pi_input_buffer tail gate is still the slowest node, but the front ends'
common mode now settles 8 ns behind it, against 55 ns before the resize, and
the interpolator's common mode follows them. The right-hand column is from
the clean-clone CI run of c9fd091, before the front end's resize and before
the clock tree's offset lines.

Gated clock from wake step 13
-----------------------------

Each code runs in its own deck from an operating point at wake step 13: bias
settled, both drivers out of park, ``fwd_en`` low, the gate closed and
pi_output_buffer parked. The chain is the lane's own clock path:

- a 1 GHz bench clock through two ``sg13g2_buf_4`` into the clock lane's
  tx_mux2 (``fwd_en`` on one input, zero on the other) and tx_sst,
- pads, channel_12mm, and ``rx_clock`` of ``top/rx.spice`` (rx_front_end,
  rx_polyphase, pi_input_buffer, pi_core, pi_output_buffer, rx_clock_tree and
  their wire loads), biased by the bias cell,
- a slicer on each of the four slicer clocks with a 2 fF deserialiser clock
  input, and rx_clock_divider on ``ck_div`` with its outputs loaded as by the
  four deserialisers.

``fwd_en``, ``pi_park`` and ``rxck_en`` come from ``sg13g2_buf_1`` cells
whose inputs step 150 ps after a word instant, as a register on ``clk_word``
would, and the bench clock rises at every word instant. The interpolator code
lines are register outputs at rest (a DC level through 2 kohm, as in the lane
bench).

.. list-table:: Controls in each deck (word instants every 8 ns, step 13 at 1 ns)
   :header-rows: 1

   * - Step
     - Time (ns)
     - Control
   * - 13
     - 1.15
     - ``fwd_en`` rises, the forwarded clock starts through the clock path
   * - 19
     - 49.15
     - ``pi_park`` falls
   * - 20
     - 57.15
     - ``rxck_en`` rises
   * - 21
     - 65.15
     - ``rxck_en`` falls (idle entry starts while the clock runs)
   * - 23
     - 81.15
     - ``pi_park`` rises
   * - 25
     - 97.15
     - ``fwd_en`` falls, and the run ends 1 ns later

The gate is held open for one word, the least that the logic allows, because
every nanosecond of this deck costs about 2.6 CPU seconds. The bench counts
every pulse at ``ck_de``, ``ck_do``, ``ck_ee``, ``ck_eo`` and ``ck_div`` over
the whole run, which contains the gate opening and the whole idle entry. A
pulse is the time between two crossings of half the supply, high or low, and
one under 400 ps is a runt. A swing that crosses a quarter (or three quarters)
of the supply and turns back before half counts as a runt too. The bench also
counts the whole high pulses at each pin and fails if any pin of any code has
none, so a gate that never opens cannot pass as clean. It also fails when a
simulation fails or ``rxck_en`` is not seen rising once.

The codes are 8, 24, 40 and 56, the middle of each quadrant. Codes 24 and 40
are the ends of the range where the design review found an uncaused
interpolator edge at wake (R2).

.. list-table:: Gated clock at tt, ``rxck_en`` 150 ps after the word instant
   :header-rows: 1

   * - Code
     - Whole pulses at each pin
     - First ``ck_de`` pulse (ns)
     - ``clk_pi`` edges from ``rxck_en``
     - Narrowest pulse (ps)
     - Runts
   * - 8
     - 7
     - 61.375
     - 5
     - 481
   * - 24
     - 6
     - 61.636
     - 5
     - 468
   * - 40
     - 6
     - 61.877
     - 5
     - 452
   * - 56
     - 7
     - 61.131
     - 4
     - 473

``runt_pulses`` is 0 at tt. The narrowest pulses are the low phases within
the bursts. Read from the same run's saved waveforms, more than 0.3 ns from
the first and last crossing of a burst no pin rose by more than 6 mV, neither
while pi_output_buffer left park (the first ``clk_pi`` edge came at 49.4 to
49.8 ns, within one period of the release) nor after the park or after
``fwd_en`` fell, and every pin ended low. The last pulse ended 1.9 to 3.2 ns
after ``rxck_en`` fell, the odd outputs half a period after the even ones.

In the clean-clone CI run of c9fd091, before the clock tree had its offset
lines and before the front end's resize, the first ``ck_de`` pulse came two
``clk_pi`` edges sooner (59.194 to 59.951 ns) and the last pulse ended
between 0.03 ns before and 1.2 ns after ``rxck_en`` fell, with the same whole
pulses at each code. The lines delay the data slicers' clocks
and, by matched fixed lines, the error slicers' and the divider's, by 1.35 ns
at ff_cold to 2.87 ns at ss_hot at the zero code (clock tree offset-line
note); the bursts here moved by about 1.9 ns.

Running it
----------

The bench is ``python3 benches/wake.py``, a command bench of
``signoff/lane.toml`` with the cells that its decks use, so CI runs it.
``make wake`` runs it alone at tt:

.. code-block:: sh

   make wake

Its decks, logs and waveforms land in
``build/signoff/lane.sim.wake/spec/wake/tt/wake/``. It runs one ngspice
process at a time, because parallel runs cost more CPU on a loaded machine,
and it prints its own CPU at the end.

Both rows bind at tt alone. Nothing in the bench is tied to tt (it takes the
corner's models and supply from signoff), but it has been run at tt only.
The bench was kept out of CI while CI stood near or over its 200 CPU
minutes, and came back once clean-clone runs of ``.ci/run`` took 88.9 to
111.1 CPU minutes alone on the machine (CPU page); the bench adds 11.5.

Enable-time sweep
-----------------

The design review's case S4 asks for the enable time to be swept across one
``clk_pi`` period at each code. ``make wake-sweep`` runs the same decks with
the edges of ``rxck_en`` moved by 0 to 0.9 ns in 10 steps of 100 ps, at each
of the four codes, through the same sequence. It stops at the first runt and
prints it with its pin, level, start and width. It takes about 3 CPU hours,
so it stays out of CI. The ``gate`` bench sweeps the enable on the clock tree
alone at every corner in CI.

``make wake-sweep`` was run once at tt, two decks at a time, and found no
runt in its 40 runs (``sweep_runt_pulses = 0``). Every pin of every run passed
6 or 7 whole pulses, and the narrowest pulse anywhere was 471 ps. The first
``ck_de`` pulse came 1.85 to 2.82 ns after ``rxck_en`` rose, on the second or
third ``clk_pi`` edge, and moved by one period where the enable crossed the
synchroniser's sampling edge (code 8 between 0.3 and 0.4 ns, code 24 between
0.6 and 0.7 ns, code 56 between 0.1 and 0.2 ns, code 40 at 0.9 ns). Because
both edges of ``rxck_en`` move, the sweep also moves the gate's closing
across the period. The sweep took 185.7 CPU minutes, 4.2 to 5.0 for each
run. The run listed every cell of ``signoff/lane.toml`` in its bench, against
the wake bench's own list in the target now; the decks were the same.

.. list-table:: Runts and whole pulses at each pin, by enable delay and code
   :header-rows: 1

   * - ``rxck_en`` later by (ns)
     - Code 8
     - Code 24
     - Code 40
     - Code 56
   * - 0.0
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
   * - 0.1
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
   * - 0.2
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
   * - 0.3
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
   * - 0.4
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
   * - 0.5
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
   * - 0.6
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
   * - 0.7
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
   * - 0.8
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses
     - 0 runts, 7 pulses
   * - 0.9
     - 0 runts, 7 pulses
     - 0 runts, 6 pulses
     - 0 runts, 6 pulses
     - 0 runts, 7 pulses

Run time
--------

The plan gave the wake bench 10 CPU minutes at tt. ``make wake`` on 6fb839c,
alone on the machine under ``/usr/bin/time``, took 11.5 CPU minutes and 11.5
of wall time: each code deck 2.70 to 2.95 by the bench's own lines and the
bias settling 0.18. Earlier runs took more on a shared machine: in the
clean-clone CI run before the clock tree had its offset lines 14.2 CPU
minutes, each code deck 3.3 to 3.7 and the bias settling 0.3 (CPU page); with
the lines, one run under ``/usr/bin/time`` beside other runs 22.7, each code
deck 5.6 and the bias settling 0.3. The figures below, from before the
lines, were measured while the machine carried a load of 10 to 11 runnable
processes on 8 cores, which inflates CPU time against a quiet machine.

.. list-table:: CPU of the wake bench at tt
   :header-rows: 1

   * - Run
     - CPU (min)
   * - whole bench as committed (reltol 5e-3, one run at a time), ``signoff
       sim`` under ``/usr/bin/time``
     - 18.2
   * - of which the four code decks, each
     - 4.0 to 4.7
   * - of which bias settling
     - 0.37
   * - an earlier form at reltol 2e-3, two runs at a time
     - 22.6

Each code deck holds 880 MOSFETs, of which pi_core has 393 and the kit
buffers 28, and simulates 98 ns. The first 56 ns run the clock path from
``fwd_en`` to the gate opening. At reltol 5e-3 ngspice takes 34 time points a
ns and 4.4 Newton iterations a point. These cuts were made:

- The data pair of the channel is quiet during these steps, so it is
  terminated in rppd at both ends, as in the slicer bench, instead of carrying
  its driver and front end. The slicers take their inputs 10 mV apart from
  sources through the front end's output resistance, as in the gate bench, and
  carry no trim or level DAC. That leaves out 209 MOSFETs (the data driver
  and front end, the level DAC and four trims).
- The operating point holds pi_output_buffer's latch with ``.ic``, as the lane
  deck does. With ``.nodeset`` alone, gmin stepping failed and source stepping
  took 84 CPU seconds in a first form of the deck, against 14 with the latch
  held.
- reltol 5e-3 and a 50 ps maximum step. Against reltol 2e-3 the first pulse
  moved by 13 ps at most and the narrowest pulse by 9 ps, for about a seventh
  less CPU. reltol 1e-2 with trtol 20 and a 100 ps step saved another 6 % on
  code 24 but moved its first pulse by 98 ps, so it is not used.
- Only the vectors read are saved.

What is left is set by the sequence (six words from ``fwd_en`` to the park
release, and four from the gate closing to ``fwd_en`` falling) and by the
size of the interpolator.
