Lane: operating point
=====================

The lane deck starts its transient from an operating point, so the bias,
the front ends and the level DAC begin settled and only the clocks have to
start. The lane has no unique DC point, though. tx_clock_input is
AC-coupled and self-biased at its trip point, and pi_output_buffer holds
its inputs at their switching points behind a weak hysteresis latch. Both
have a symmetric DC solution between their two stable states, and
rx_clock_divider has no reset.

Cause
-----

From zero, ngspice found the symmetric solution at tt after dynamic gmin
stepping, with both sides of tx_clock_input's second stage at 0.74 V. In the
TX alone at ss_cold the same solution holds ``ck1g`` and ``ck1g_b`` both
high, so every clocked inverter of tx_mux2 is off and the mux rails are held
only by their weak keepers. For the whole lane at ss_cold, where an inverter
at its trip point runs in weak inversion, the operating point did not
converge in 10 CPU minutes, and nodesets on the two converters failed after
dynamic gmin, true gmin and source stepping.

Fix
---

The deck holds a few nodes with ``.ic`` while ngspice finds the operating
point and releases them at time zero:

.. list-table::
   :header-rows: 1

   * - Nodes
     - Held at
     - Why
   * - ``x2p``, ``x2n``, ``x3p``, ``x3n`` of tx_clock_input
     - 0, VDD, VDD, 0
     - removes the symmetric solution, so ``ck1g`` starts low
   * - ``c_p``, ``c_n`` of pi_output_buffer
     - 0, VDD
     - same for ``clk_pi``
   * - the eight pad nodes of both pairs
     - VDD/2
     - the clock path's AC couplings start charged to the running
       clock's mean instead of a static clock lane

The bench clock source starts at its 0.6 V mean for the same reason. When
it started at one rail, tx_clock_input's input coupling (2 ns) began 150 mV
off, and at ss_cold ``ck1g`` missed its edges until 3.4 ns, which moved the
first ``ck250`` edge by 2.2 ns against the gearbox bits.

The latches of the serialisers, muxes, clock tree, divider and
deserialisers are left free. Each takes a state in the operating point and
the first clock edges overwrite it. Holding one node of every latch as
well (about 130 nodes) made the operating point slower, not faster: 250 CPU
seconds at ss_cold and more than 4 minutes at tt.

The time-zero release is an ordinary edge for each held node. The clock
lane leaves VDD/2 for its static level and starts toggling with the first
``ck1g`` edge at about 0.4 ns, and the bench measures from 12 ns.

.. list-table:: Operating point of the lane deck, ngspice CPU
   :header-rows: 1

   * - Corner
     - Converges
     - Operating point (s)
   * - tt
     - yes, after dynamic gmin stepping
     - 34
   * - ss_cold
     - yes, after dynamic gmin stepping
     - 47
   * - ff_cold
     - yes, after dynamic gmin stepping
     - 40

Each figure is ngspice's analysis time less its transient time
(``rusage``) in a 2 ns run of the lane deck. Reading the expanded deck takes
another 15 to 19 s.

Since the clock tree's offset lines the deck also puts 1 Gohm from every node
to ground, and it now finds the operating point by source stepping alone
(lane gmin-stepping note).
