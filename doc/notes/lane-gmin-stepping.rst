Lane: gmin stepping
===================

What was seen
-------------

The lane deck's operating point took about 194 CPU seconds at ff_cold against
about 39 at the other corners (CPU page). Run alone at ff_cold, at the codes
that the model trains there (``pi_code`` 2, trims 16, ``level_code`` 25,
offset codes 77 and 76), ngspice's dynamic gmin stepping failed, true gmin
stepping followed it, and only then did source stepping find the point. The
operating point took 3,179 Newton iterations. At tt, at the model's codes
(``pi_code`` 59, trims 16, ``level_code`` 24, offset codes 57 and 56), gmin
stepping converged but took 1,542.

Cause
-----

The deck skips the plain Newton attempt (``noopiter``) and lets ngspice step.
ngspice always tries gmin stepping before source stepping, and each method
starts again from zero. At ff_cold every gmin iteration is therefore spent
before source stepping begins. ngspice does not report the node that held
the gmin steps back.

Fix
---

The deck sets ``gminsteps=0``, so ngspice goes straight to source stepping.
The 1 Gohm from every node to ground (``rshunt``) stays, because without it
no method converged at ss_cold.

.. list-table:: Operating point of the lane deck, Newton iterations and ngspice CPU seconds
   :header-rows: 1

   * - Corner
     - Codes
     - Gmin stepping first
     - Source stepping alone
     - Largest node difference
   * - tt
     - the model's
     - 1,542, 130 s
     - 415, 35 s
     - 0.009 mV
   * - ss_hot
     - tt's
     - 795, 68 s
     - 244, 23 s
     - 0.52 mV
   * - ss_cold
     - tt's
     - 540, 41 s
     - 753, 57 s
     - 0.36 mV on analog nodes, see below
   * - ff_cold
     - the model's
     - 3,179, 196 s
     - 536, 45 s
     - under 0.001 mV

Each row compares every node at time zero of two 20 ps runs of the same deck,
which differ only in ``gminsteps``. The seconds are ngspice's analysis time
less its transient time while other runs shared the machine, so the
iterations are the better measure. The two ss decks used the tt codes because
the model was not trained at those corners for this test. Source stepping
also converged at ss_cold with two more code sets (``pi_code`` 48 and 0) and
at ss_hot with one (``pi_code`` 30), 899 and 406 iterations in all.

At ss_cold the two methods reach different states of the latches that the
operating point leaves free. Source stepping leaves the SR latches of the data
slicers and the hold latches of the data deserialisers balanced at about
0.50 V on both sides, and puts the error slicers' SR latches, latches of the
error deserialisers and the divide-by-8 stage of rx_clock_divider
(``rclk_125``) in their other state, 139 nodes in all with the devices' own
gate nodes. In the first 20 ns of transient from each point the data
deserialiser outputs agreed, and ``dp - dn`` at the
slicer clock edges differed by at most 0.85 mV (0.09 to 0.25 mV rms) with the
edges up to 3 ps apart, about what any change of the time steps gives. The
lane bench does not read ``rclk_125``.

In the lane bench at tt the lane deck went from 22.5 to 20.2 CPU minutes (its
operating point from 72 to 23 s), and every figure that the bench prints was
unchanged.
