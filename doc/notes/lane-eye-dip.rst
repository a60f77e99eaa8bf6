Lane: eye dip after the slicer clock edge
=========================================

The eye at the slicer inputs of the first lane fell from 388 mV at its best
instant to 332 mV 31 ps later and 311 mV 61 ps later, on both parities,
and recovered after about 100 ps. The cause is the slicers' own kickback
onto the front end's output. When a StrongARM fires, its integration nodes
fall and couple back through the input pair onto ``dp`` and ``dn``. The
side that wins falls faster, so the kick opposes the input as the slicer
sees it, that is the input less its threshold.

Runs
----

Three lane decks at tt differ only in the slicer clocks. All run from the
same operating point with the same bits, codes (pi 17, trims 15, level 32)
and cells, with rx_front_end as it was before its resize. A scratch copy of
``top/rx.spice`` ties the clock pins of the held slicers to ``vss``, so they
sit in precharge and load the front end with their input devices but never
fire. Each eye is taken over the same 56 bits, from 12 ns to 40 ns.

.. list-table:: Eye height after each parity's best instant (mV, even and odd parity)
   :header-rows: 1

   * - Slicers clocked
     - Best
     - +31 ps
     - +61 ps
     - +90 ps
   * - all four
     - 421, 403
     - 371, 353
     - 334, 321
     - 346, 347
   * - data slicers only
     - 422, 405
     - 395, 377
     - 358, 356
     - 357, 362
   * - none
     - 425, 410
     - 405, 399
     - 386, 377
     - 361, 329

With every slicer held, the eye falls off smoothly from its best instant,
and the dip is gone. The difference between a clocked and the held run,
averaged over the rising edges of ``ck_de``, is a kick against the slicer
input. It starts about 10 ps after the edge, peaks 45 to 61 ps after it,
swings back between 120 and 300 ps and has died out at 400 ps:

.. list-table:: Clocked minus held at ``dp - dn`` after the rising edges of ``ck_de`` (mV, input above 0 and below 0)
   :header-rows: 1

   * - After the edge
     - All four clocked
     - Data slicers only
   * - 20 ps
     - -5.6, +16.6
     - -6.1, +8.3
   * - 61 ps
     - -20.5, +56.5
     - -22.1, +24.0
   * - 200 ps
     - +25.2, -26.3
     - +17.3, -12.7
   * - 500 ps (next parity's edge)
     - -7.7, +4.1
     - -4.6, +2.1

The edges of ``ck_do`` give the same shape, within 12 mV. A data slicer
kicks about 23 mV at 61 ps, the same either way. An error slicer kicks about
32 mV, and its kick follows its own decision against the level, not the bit.
Below zero both slicers of an edge decide 0 and their kicks add (56 mV).
Above zero the error slicer decides 1 only where the input lies over the
level, and on average its kick cancels (20 mV). The whole lane at the same
codes repeats the dip over its 128 compared bits: 389 mV at the best
instant, 355 mV 31 ps later and 313 mV 61 ps later. Each short deck took 7.6
CPU minutes (40 ns).

What follows for the model
--------------------------

The kick grows while the slicers of an edge still integrate. It is 6 to
17 mV 20 ps after the edge and near its peak at 58 ps, the decision lag that
the block measurements give at tt. At the other parity's edge it is within
8 mV. The two slicers of an edge share ``dp`` and ``dn``, so the error
slicer's kick reaches the data slicer before it has decided. These runs do
not show how far that moves the data slicer's decisions. The model takes its
pulse response with the slicers present and clocked, and:

* A data slicer's kick follows the bit whenever the decision is right, so a
  pulse response that carries the kick of its own 1 superposes correctly.
* An error slicer's kick follows whether the input lies above the level, so
  no single pulse response carries it. It is the larger kick, and the model
  must add it per decision, against the level, at the error slicer's edge.
* The agreement rows compare eyes over all phases, where the kicks count.
  The bench also prints the eye at each slicer's own clock edge
  (``eye_edge_de_mv`` and the others) and at the edge plus the measured
  decision lag (``eye_decision_de_mv`` and the others), and the model and
  the transistors should agree there first.
