tx_clock_divider: skew between the complementary outputs
========================================================

The first cut used a single-ended static flop for each bit, with the reset
in a NOR gate of the slave loop. Each output pair was buffered from the two
ends of that loop. At tt, ``ck500`` came out with a duty of 52.0 % and
``ck500_b`` fell 16 ps before ``ck500`` rose.

Cause
-----

The two polarities left the slave through different numbers of gates
(one inverter on one side, the NOR and an inverter on the other), and the
NOR's pull-down was slower than its pull-up. The weak latch between the two
buffers could not absorb that much difference.

Fix
---

The slave now has two storage nodes that are written at the same instant
through their own pass gates, one from the master output and one from its
inverse. A weak latch keeps them while the clock is low, and the reset
clears them directly. Both polarities then see the same path, so the weak
latch between the buffers only has to correct the rise and fall mismatch.
At tt the deck now shows a duty of 50.2 % on ``ck500`` and 4 ps of skew.
