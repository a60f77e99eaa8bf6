tx_clock_divider: reset released close to a clock edge
======================================================

In the first ss_cold run of the divider deck, ``rst`` fell about 100 ps
before a rising ``ck1g`` edge, and all three outputs rose one 1 GHz cycle
late (1301 ps after that edge instead of 301 ps).

Cause
-----

After ``rst`` falls, the inverted reset must pass the master's NAND gate
before the slave opens on the rising edge. This recovery time was not met.
A sweep of the release time, with estimated clock loads, gave these results.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``rst`` fall to ``ck1g`` rise, edge taken
     - ``rst`` fall to ``ck1g`` rise, edge missed
   * - tt
     - 123 ps
     - 93 ps
   * - ss_cold
     - 176 ps
     - 125 ps

Fix
---

The cell is unchanged. You must release ``rst`` at least 200 ps before the
rising ``ck1g`` edge that is meant to start the count. The deck releases it
about 0.55 ns before that edge at tt and 0.75 ns at ss_cold. A release inside
the window delays the start by one cycle. Because every state of the counter
lies on its count cycle, ``ck250`` still changes only where ``ck500`` rises
and ``ck125`` only where both rise.
