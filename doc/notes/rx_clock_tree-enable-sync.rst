Clock tree enable synchroniser
==============================

``rxck_en`` changes on ``clk_word``, while ``clk_pi`` can sit at any of 64
phases, so the enable can rise at any time within a ``clk_pi`` period. The
gate must still pass only whole pulses, because ``rx_clock_divider`` has no
reset and a runt on ``ck_div`` can upset it.

The deck ``benches/gate.sp`` tests this at every corner. It runs one
transient in which ``en`` rises and falls again twenty times, each rise at the
next enable time of a sweep across one ``clk_pi`` period in 50 ps steps, and
each fall 50 ps into a low phase, 3.78 ns after the start of its window. It
then bisects the enable time at which the gate opens one period later, with
one 4.6 ns window a run, 10 steps from the 50 ps interval that the sweep
found. That is where the first
synchroniser latch samples the enable, so the bisection drives it towards
metastability. Each slicer clock carries a real slicer, a 2 fF deserialiser
clock input and 9 fF of wire, and ``ck_div`` carries the real divider. Every
pulse on every output is measured, high and low, and each enable time must pass
at least one whole pulse on every output. The deck prints the number of pulses
under 400 ps (``runt_pulses``) and, as progress lines, the first ``ck_de``
pulse after each enable time, the pulses passed and the narrowest pulse.

Before the change
-----------------

The gate was a latch on ``en``, transparent while ``clk_pi`` was low,
feeding the NAND gate of the even outputs. In an earlier version of the deck
(10 ps steps over 150 ps before to 50 ps after the edge, 16 bisection steps)
the first even pulse was cut short when ``en`` rose just before the latch
closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runts on the 10 ps grid
     - ``runt_pulses``
     - ``min_pulse_ps``
   * - tt
     - 260 ps pulse on ``ck_de``, ``ck_ee`` and ``ck_div`` with ``en`` 72 ps before the edge
     - 21
     - 48
   * - ss_cold
     - 389 ps pulse with ``en`` 112 ps before the edge
     - 29
     - 11

Judged from the grid, the first pulse was shorter than 400 ps over about 6 ps
of enable time at tt and about 15 ps at ss_cold, close to one interpolator
code.

Cause
-----

The gate latch closes on the same ``clk_pi`` edge at which the NAND gate
starts the pulse. An enable that arrives late in the transparent phase leaves
the latch output rising during the pulse, or leaves the latch metastable, and
there is no time to resolve it before it is used.

Fix
---

``en`` now passes two flops clocked on the falling edge of the ungated
``clk_pi`` before the gate latch. Each flop is two latches, and the gate latch
is the slave of the second flop. The first flop can go metastable but has a
whole period to settle, and the gate latch changes only early in a low phase
of ``clk_pi``, 500 ps before the next pulse starts. The fall of ``en`` clears
the first three latches at once, so the gate still closes at the next low
phase and the park clear of the odd outputs works as before. The gate now
opens 2 to 3 periods after ``en`` rises instead of 1 to 2.

The final drivers were also resized for the real slicer clock pin (about
60 fF, not 22 fF). The slicer clock drivers went from 2.5u/5u to 6u/12u, the
stages before them were scaled up, and the ``ck_div`` driver was set to
1.5u/3u to keep the skew below 5 ps.

After the change
----------------

``benches/gate.sp`` gives these figures on the schematic
(``signoff sim signoff/lane.toml gate --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``runt_pulses``
     - Whole pulses passed
     - Narrowest high or low (ps)
     - Opens a period later from (ps)
     - CPU (s)
   * - tt
     - 0
     - 230
     - 487.7
     - 493.04
     - 80.6
   * - ss_hot
     - 0
     - 215
     - 485.7
     - 416.53
     - 88.6
   * - ss_cold
     - 0
     - 220
     - 483.1
     - 412.13
     - 93.1
   * - ff_cold
     - 0
     - 235
     - 493.6
     - 554.47
     - 94.1

The enable time is measured from 0.2 ns before a rising edge of ``clk_pi``, so
an enable up to 493 ps after that point at tt, about 240 ps before the falling
edge, still opens the gate at the earlier period (412 to 555 ps over the
corners). The earlier deck swept 10 ps steps around the rising edge, away from
that point, and cost about 15 CPU minutes a corner in 60 transients of 9.7 ns
at a 5 ps step. With four real ``rx_deserialiser`` cells in place of the 2 fF clock inputs and the divider's
output loads, a two-window run at tt took 39.7 CPU s against 7.6 s, 5.2 times
as much, which would put the deck near 7 CPU minutes a corner. The 2 fF
inputs therefore stay, and the two runs differed by 0.14 ps in the first
``ck_de`` pulse and by 0.06 ps in the narrowest pulse.

With the earlier deck's 16-step bisection at tt, the first latch of the
synchroniser stayed within 30 mV of mid-rail for 300 ps after the sampling
edge, and ``gate_e`` still rose exactly one or two periods after that edge.

``benches/blocks/rx_clock_tree.sp`` at tt, with the same slicer loads, gives a
delay of 172.7 ps, 1.2 ps of skew, 37 ps rising and 32 ps falling edges at
``ck_de`` and 681 uA of supply current. Most of that current goes into the
four slicer clock pins.

The fall of ``en`` is still asynchronous to ``clk_pi``. If it arrives as the
gate latch closes, the last pulse can be cut short. In the first runs of the
deck at ss_cold, with ``en`` falling 250 ps into a low phase, ``ck_de``,
``ck_ee`` and ``ck_div`` started one more pulse after the fall than at tt, so
the gate closed a period later. Whether that pulse was whole was not
measured. The deck now lets ``en`` fall 50 ps into the low phase.
