Interpolator code-step settling
===============================

The pi bench changes the interpolator code while the forwarded clock runs and
times every ``ck_de`` rising edge that follows against the bench clock. The
phase takes several periods to settle after each step.

.. list-table:: Worst distance of each edge after a code step from the hold's last edge
   :header-rows: 1

   * - Corner and run
     - 1st edge
     - 2nd edge
     - 3rd edge
     - 4th edge
     - 5th edge
   * - tt, all 64 codes, held 4 periods
     - 6.96 ps
     - 3.17 ps
     - 1.33 ps
     - reference
     -
   * - ss_hot, codes 13 to 18, held 6 periods
     - 10.34 ps
     - 5.20 ps
     - 4.66 ps
     - 1.28 ps
     - 0.64 ps

The quadrant change from code 15 to code 16 settles slowest, and a hold of 2
periods read the sweep as non-monotonic at ss_hot. Held 6 periods, a sweep
costs 39 to 57 CPU minutes a corner.

Cause
-----

Each unit switches its tail sources at their gates. A unit that turns on
charges its two tail gates (about 25 fF) from the bias line ``ib``, which only
the reference diode ``XMB`` holds, at 50 uA and about 1.5 kohm. Every other
unit's current dips with the line and comes back with its time constant of
about 1 ns. The output amplitude dips with it, and pi_output_buffer's delay
follows the amplitude (pi_output_buffer amplitude-delay note).

This was read from the pi_core block deck at tt with the codes held 6 ns each
(scratch run, schematic): after the step from code 0 to code 1 the line fell
from 513 to 490 mV, and the edges after the step's first lay 3.83, 1.45, 0.68
and 0.24 ps from the last.

Attempts
--------

The reference was raised to 200 uA (``XMB`` four times, bias output ``XO5``
four times), so the line's resistance is a quarter and the gate charge is
returned within a period, with the mirror ratio and every unit's operating
point unchanged. In the same deck the line then dipped to 500 mV and the edges
lay 1.77, -0.05 and -0.07 ps from the last. Two other ways were tried in the
same deck:

.. list-table::
   :header-rows: 1

   * - Change
     - Edges after the step, ps
     - Result
   * - Reference at 200 uA
     - 1.77, -0.05, -0.07
     - Settled within a period
   * - Tails always on, steered by 4 um switches to the I or Q pair
     - 0.61, -0.09, -0.02
     - The switches' capacitance at the pair's sources bypasses the
       degeneration: 8 % more amplitude and 37 ps less delay, a new curve
   * - The same with 1 um or 2 um switches
     - 2.04, 0.54, 0.17 (1 um); 1.89, 0.38, 0.12 (2 um)
     - The pair that turns off keeps conducting while its floating sources
       charge

With the 200 uA reference, the pi bench held each code one period (scratch
runs, schematic). At tt it read monotonic, a largest step of 20.81 ps, an INL
of 4.81 degrees and a model error of 3.81 degrees, against 20.82 ps, 4.57 and
3.86 degrees with the old cell held 6 periods, for 9.7 CPU minutes. At
ff_cold it read 21.85 ps, 5.96 and 3.88 degrees for 11.0 CPU minutes. At
ss_hot and ss_cold the bench stopped on its own check: code 0 after code 63
came back -3.30 and +6.91 ps from code 0 at the start, so the clock path
drifts over a 66 ns sweep at the slow corners whatever the core does.

The change moved the model's interpolator curve by at most 0.01 ps, and that
moved the model's jitter tolerance at ss_hot from 0.30 to 0.28 UIpp, below its
row (model jitter-tolerance note). The cell therefore keeps its 50 uA
reference until the loop's lock point has margin at ss_hot.

Fix
---

None in the circuit yet. The pi bench now changes each code 100 ps after the
core's output crossing that made the previous code's edge, which gives the
core nearly a period more than a change after the ``ck_de`` edge, and takes
the warm-up at code 63, so that every code, code 0 at both ends included, is
reached by one step. ``make pi-sweep`` holds each code 4 periods after a
20 ns warm-up.
