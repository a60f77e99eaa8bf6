Clock tree enable synchroniser
==============================

``rxck_en`` changes on ``clk_word``, while ``clk_pi`` can sit at any of 64
phases, so the enable can rise at any time within a ``clk_pi`` period. The
gate must still pass only whole pulses, because ``rx_clock_divider`` has no
reset and a runt on ``ck_div`` can upset it.

The deck ``benches/gate.sp`` tests this. It steps the rising edge of ``en``
across one ``clk_pi`` period, every 50 ps and every 10 ps near the rising
edge of ``clk_pi``, and then bisects the enable time at which the first pulse
moves by one period. That is where a latch or flop samples the enable, so the
bisection drives it towards metastability. Each slicer clock carries a real
slicer, a 2 fF deserialiser clock input and 9 fF of wire, and ``ck_div``
carries the real divider. Every pulse on every output is measured, and the
deck prints the number of pulses under 400 ps (``runt_pulses``) and the
narrowest pulse (``min_pulse_ps``).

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

``benches/gate.sp`` as committed gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``runt_pulses``
     - ``min_pulse_ps``
   * - tt
     - 0
     - 505.1
   * - ss_hot
     - 0
     - 500.9
   * - ss_cold
     - 0
     - 500.4
   * - ff_cold
     - 0
     - 503.7

At the bisected enable time at tt, the first latch of the synchroniser stays
within 30 mV of mid-rail for 300 ps after the sampling edge, and ``gate_e``
still rises exactly one or two periods after that edge.

``benches/blocks/rx_clock_tree.sp`` at tt, with the same slicer loads, gives a
delay of 172.7 ps, 1.2 ps of skew, 37 ps rising and 32 ps falling edges at
``ck_de`` and 681 uA of supply current. Most of that current goes into the
four slicer clock pins.

The fall of ``en`` is still asynchronous to ``clk_pi``. If it arrives as the
gate latch closes, the last pulse can be cut short.
