Measure: the clocked pulse run's warm-up at ss_cold
===================================================

What was seen
-------------

With the resized front end (rx_front_end offset note), the ``lane`` bench at
ss_cold stopped in its block measurements with "ck_do does not run at 1 GHz
before the launch". The clocked pulse run (``pulse_clocked`` in
``benches/measure.py``) needs two rising edges of every slicer clock before
the edge that launches the pulse's bit, and ck_do had one.

Cause
-----

The clock path starts from rest at the operating point, and the slicer
clocks begin once ``clk_pi`` has built up through the clock lane's front
end, the polyphase filter, the interpolator and the clock tree's gate. The
gate opens on a ``clk_pi`` edge, so the start is quantised to whole periods.
The resized front end moved the clock's phase, and at ss_cold the first
edges came a period later: ck_de at 6.50 ns and ck_do at 7.03 ns, against
5.45 and 4.90 ns with the old front end (the clean clone of 821c372). With a
7-period warm-up the bit launches at about 7.7 ns.

Fix
---

The run warms up 8 periods, so the bit launches one period later at every
corner. The warm-up is a whole number of periods, so the launch keeps its
phase to the clock. The run simulates 1 ns more, about a tenth of it.
