trim bench: the clock tree's late gate and its cost
===================================================

What was seen
-------------

With ``rx_clock_tree`` in its present form (two 7-bit data offset lines and
the error lines wired to code 64), the trim bench no longer ran. On samples 1
and 2 at tt (``signoff sim`` with ``--samples 2``, schematic) the threshold
deck stopped with "ck_de has 0 edges on the zero line", and the search deck
reported one decision a sample with under 0.3 V on the latch. The slicer
clocks' first rising edges came at 2.50 ns (ck_de) and 2.97 ns (ck_do),
about 2.25 ns after clk_pi's first rising crossing, and then every period.
The search reads its first decision one period after the operating point, so
that decision read de at rest and the search went on from it: de ended at
code 15 on sample 1, where the bench before the offset lines found 16.

A sample also took 3.9 CPU minutes (search 82 to 83 CPU seconds, thresholds
142), against 112 to 128 CPU seconds before the offset lines. A 10 ns copy of
the search deck took 36.6 CPU seconds with the tree and 13.1 with one kit
buffer a slicer clock in its place, so the tree's four lines took about 69%
of the transient.

Cause
-----

The bench holds the tree's gate latches open through the operating point
with ``.ic``, as it did before the offset lines. The tree now opens the slicer
clocks only on the third clk_pi edge, and the late start was not traced
further inside the tree, because the bench no longer uses it. The cost comes
from the offset lines, about 380 MOSFETs of the tree that switch on every
edge of both phases.

Fix
---

One sg13g2_buf_8 a slicer clock, driven from clk_pi for de and ee and from
clk_pi_b for do and eo, stands in for the tree in both decks. Its edges are
48 ps rising and falling (20 to 80%) at tt, within the 45 to 51 ps of the
tree's slicer clocks, and its slicer edges lie 0.24 ns after clk_pi's source
crossing. The search now reads each decision 0.64 ns after the crossing,
0.4 ns after the slicer's edge as before. That fixed read was later replaced by one that
follows each slicer clock's falling edge (trim bench ss_cold read-time note). The Trim page gives the figures of
the bench with the buffers against those of a copy of the bench with the real
tree and the ladder, two more warm-up periods and a longer zero line.
