Model: jitter tolerance at ss_hot on its limit
==============================================

A faster way to find the interpolator curve's operating points (each
quadrant started from one point found by gmin stepping) moved the curve by at
most 0.007 ps at ss_hot. In the clean-clone run at cb0b127 the ``model``
bench then gave a jitter tolerance of 0.275 UIpp at ss_hot, against the
row's 0.3, and the level DAC fault, aimed at that row, could catch nothing.
A later change to pi_core's bias reference (pi_core code-settling note) moved
the curve by at most 0.01 ps and gave 0.28 UIpp at ss_hot.

Cause
-----

Near the limit the error-rate estimate does not fall steadily with the
amplitude. Each amplitude trains the loop anew, so the lock point and the
dither pattern move with it. The cb0b127 run's bisection read 0.275 UIpp at
1.9e-14, 0.28 at 6.9e-9 and 0.32 at 9.7e-12. With the changed reference it
read 0.28 at 5.5e-15, 0.285 at 1.8e-10, 0.29 at 1.7e-10 and 0.30 at 7.6e-9.
The tolerance at ss_hot therefore lies between about 0.28 and 0.30 UIpp,
and which of the two a run reports is decided by changes far below any
physical effect.

The margin is missing because the loop locks late of the eye centre at the
slow corners and early at ff_cold. The model's bathtub of the data slicers at
the trained codes (voltage noise only, the parameters of the clean-clone run
at c9fd091, seed 1) places the eye at 1e-12 as follows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye at 1e-12 from the trained point (ps)
     - Eye centre from the trained point (ps)
   * - tt
     - -300 to +170
     - -65
   * - ss_hot
     - -330 to +110
     - -110
   * - ss_cold
     - -320 to +150
     - -85
   * - ff_cold
     - -165 to +300
     - +67.5

The eye is 440 to 470 ps wide at every corner, but at ss_hot the lock leaves
110 ps on the late side. The baud-rate detector settles where the pulse
response's first pre-cursor and post-cursor are equal, and the front end's
peaking changes the pulse's shape over the corners, so that point moves by
about 180 ps between ss_hot and ff_cold.

Attempts
--------

Each attempt below rebuilt the model with another reset value of
``LOOP_GAINS`` and ran ``lastrack_model jtol`` on the same parameters (scratch
runs, model).

.. list-table:: Jitter tolerance (UIpp)
   :header-rows: 1

   * - Loop setting
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - kp 4, ki 1, no detector bias (the reset value)
     - 0.365
     - 0.30
     - 0.35
     - 0.31
   * - kp 3
     - 0.425
     - 0.22
     - 0.375
     - 0.27
   * - kp 5
     - 0.35
     - 0.21
     - 0.34
     - 0.23
   * - kp 6
     - 0.335
     - 0.21
     - 0.33
     - 0.21
   * - ki 2
     - 0.365
     - 0.30
     - 0.35
     - 0.31
   * - detector bias -1
     - 0.395
     - 0.36
     - 0.355
     - 0.14
   * - detector bias -2
     - 0.345
     - 0.345
     - 0.34
     - 0
   * - detector bias -3
     - 0.11
     - 0.34
     - 0.335
     - 0
   * - detector bias -4
     - 0
     - 0.33
     - 0.275
     - 0

A negative detector bias moves the lock earlier. At ss_hot it raises the
tolerance to 0.33 to 0.36 UIpp, where the estimate at 0.32 UIpp is 1e-19 or
lower and the limit becomes the bring-up, which does not reach ``tx_ready``
at 0.34 UIpp and above. At ff_cold, which already locks early, the same bias
moves the lock out of the eye (52 wrong decisions without any sinusoidal
jitter at -2). No single bias or gain holds every corner, because the lock
point's error changes sign between the corners.

Fix
---

The jitter tolerance is now measured on the locked link over a 0.01 UIpp
grid at 4 seeds and 4 phases of the sinusoid, and the figure stops at the
first failure of any run, so it no longer rests on one bring-up at each
amplitude (Model page). The margin comes from CENTRE, which leaves the loop at
its own zero and moves each data slicer to its eye centre through a trimmed
delay on its clock (Logic page, eye scan). The figures at each corner are on
the Model page.
