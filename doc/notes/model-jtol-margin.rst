Model: jitter tolerance at ss_hot on its limit
==============================================

A faster way to find the interpolator curve's operating points (each
quadrant started from one point found by gmin stepping) moved the curve by at
most 0.007 ps at ss_hot. In the clean-clone run at cb0b127 the ``model``
bench then gave a jitter tolerance of 0.275 UIpp at ss_hot, against the
row's 0.3, and the level DAC fault, aimed at that row, could catch nothing.

Cause
-----

Near the limit the error-rate estimate does not fall steadily with the
amplitude. Each amplitude trains the loop anew, so the lock point and the
dither pattern move with it. That run's bisection read 0.275 UIpp at 1.9e-14,
0.28 at 6.9e-9 and 0.32 at 9.7e-12, so a change far below any physical
effect moved the result by one bisection step. The loop locking late of the
eye centre is the first suspect for the missing margin, and it was not traced.

Fix
---

The curve is found by gmin stepping at every code again, which gives 0.30
UIpp at ss_hot as before (clean-clone run at c9fd091). This restores the
figure, not the margin. The row stays met with no margin, and the pending
list says so.
