Measure: the clean pulse run's operating point at ss_cold
=========================================================

What was seen
-------------

With the resized front end (rx_front_end offset note), the ``lane`` bench at
ss_cold stopped in its block measurements. The clean pulse run
(``pulse_tail`` in ``benches/measure.py``, the data pulse with the slicers at
rest) ended with "Transient op failed, timestep too small" and no operating
point. The same run passed at tt, ss_hot and ff_cold.

Cause
-----

The run used ngspice's default operating point: a plain Newton attempt, then
gmin stepping, then source stepping. At ss_cold none of them converged on the
new front end's larger devices. The lane deck and the clocked pulse run had
met the same trap with the clock tree's offset lines, and both had moved to
stepping from a 1 Gohm shunt (lane gmin-stepping note).

Fix
---

The run now sets ``noopiter gminsteps=0 rshunt=1e9``, as the lane deck does.
Run by hand on the ss_cold deck, it found the point and finished in 25.7 CPU
seconds (52.2 with ``rshunt`` alone). On the tt deck the operating point
moved by under 3 uV and the run took 21.7 CPU seconds against 28.0. The
transient's time points then fall differently, and the pulse at the slicer
inputs differs from the old run's by 0.48 mV rms and 4.2 mV at most on its
edges, against a 208 mV peak, compared on a common time grid.
