Interpolator code-step settling
===============================

The pi bench changes the interpolator code while the forwarded clock runs,
100 ps after the previous code's last edge at the ``ck_de`` pin, and times
every ``ck_de`` rising edge that follows against the bench clock. The phase
takes several periods to settle after each step, longer than the bench first
assumed.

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

The quadrant change from code 15 to code 16 settles slowest. At ss_hot its
edges ring over four periods (876.1, 865.2, 870.4, 867.0, 866.4 and 865.7 ps
after the bench clock), so a hold of 2 periods read the step from 15 to 16 as
0.3 ps and the step from 31 to 32 as -0.1 ps, and the sweep looked
non-monotonic. Held 6 periods, the step from 15 to 16 is 4.9 ps. With a hold
of 2 periods, code 0 after code 63 also came back 3.1 ps (tt) and 10.4 ps
(ss_hot) later than code 0 at the start, against 0.19 ps with a hold of 4
periods at tt.

Cause
-----

Not traced. Codes change at most once a word (8 ns) in operation, so the
settling costs the link nothing, but it sets the bench's hold.

Fix
---

None in the circuit. The bench holds each code 4 periods, which settles tt
within about 1.3 ps. ss_hot needs 5 to 6 periods for 1 ps, and the sweep of
64 codes at that hold costs far more than the bench's CPU share.
