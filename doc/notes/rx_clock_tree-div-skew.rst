Clock tree skew on ck_div
=========================

The first run measured 5.6 ps between the slowest and fastest rising outputs,
above the 5 ps budget. ``ck_div`` arrived 4 ps early.

Cause
-----

``ck_div`` carries only the divider's clock inverter and 60 um of wire, about
40 % of a slicer clock load, but its driver was sized at half the slicer
driver.

Fix
---

The ``ck_div`` driver (and the matching dummy on the ``clk_pi_b`` side) was
reduced to 1u/2u. The skew fell to 1.7 ps.
